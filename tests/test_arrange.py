import warnings
from itertools import combinations

import pytest

from skylayout import magic
from skylayout.arrange import NoCentroid, closest, distance, offset, point_symmetric
from skylayout.capacitor import capacitor, capacitor_array
from skylayout.devices import Unit
from skylayout.mirror import mirror
from skylayout.mirror import pattern as mirror_pattern
from skylayout.pair import CENTROID_TOLERANCE, LayoutError, OffsetWarning, pair, pattern
from skylayout.resistor import pattern as resistor_pattern
from skylayout.resistor import resistor_array, serpentine

UNIT = Unit("nfet_01v8", 4.0, 1.0)
MIRROR_UNIT = Unit("nfet_01v8_lvt", 2.0, 2.0)
COUNTS = range(1, 9)


def counts(rows):
    text = "".join(rows)
    return text.count("A"), text.count("B")


def quiet(draw, *arguments, **keywords):
    with warnings.catch_warnings():
        warnings.simplefilter("error", OffsetWarning)
        return draw(magic.Script("case"), *arguments, **keywords)


@pytest.mark.parametrize("units", COUNTS)
@pytest.mark.parametrize("arrangement, rows", [("interdigitated", 1), ("centroid", 2)])
def test_pair_counts(units, arrangement, rows):
    if units % 2:
        with pytest.raises(LayoutError, match=rf"^pair: {units} and {units} units are both odd.*centroid='best' draws"):
            quiet(pair, "pair", UNIT, units, arrangement=arrangement, rows=rows)
        with pytest.warns(OffsetWarning, match="pair: rows"):
            drawn = pair(magic.Script("case"), "pair", UNIT, units, arrangement=arrangement, rows=rows, centroid="best")
        assert drawn.offset > CENTROID_TOLERANCE
    else:
        drawn = quiet(pair, "pair", UNIT, units, arrangement=arrangement, rows=rows)
        assert drawn.offset <= CENTROID_TOLERANCE
    assert counts(drawn.array.pattern) == (units, units)
    assert len(drawn.array.pattern) == rows


@pytest.mark.parametrize("inputs", [1, 2])
@pytest.mark.parametrize("ratio", COUNTS)
def test_mirror_counts_share_a_centroid_in_one_row_or_two(inputs, ratio):
    outputs = inputs * ratio
    if inputs % 2 and outputs % 2:
        with pytest.raises(LayoutError, match=rf"^mirror: {inputs} and {outputs} units are both odd.*share one$"):
            quiet(mirror, "mirror", MIRROR_UNIT, inputs, ratio, arrangement="interdigitated", rows=1)
        return
    total = inputs + outputs
    two_dimensional = [rows for rows in range(2, total) if total % rows == 0][:1]
    shapes = [("interdigitated", 1)] + [("centroid", rows) for rows in two_dimensional]
    for arrangement, rows in shapes:
        drawn = quiet(mirror, "mirror", MIRROR_UNIT, inputs, ratio, arrangement=arrangement, rows=rows)
        assert drawn.offset <= CENTROID_TOLERANCE
        assert counts(drawn.array.pattern) == (inputs, outputs)


@pytest.mark.parametrize("units", COUNTS)
@pytest.mark.parametrize("rows", [1, 2])
def test_resistor_counts(units, rows):
    if units % 2:
        with pytest.raises(LayoutError, match=rf"^res: {units} .*centroid='best' draws .* units a half share one$"):
            quiet(resistor_array, "res", "res_xhigh_po_0p35", 10.0, units, rows=rows)
        if units % rows == 0:
            with pytest.warns(OffsetWarning):
                drawn = resistor_array(magic.Script("case"), "res", "res_xhigh_po_0p35", 10.0, units, rows=rows, centroid="best")
            assert drawn.offset > CENTROID_TOLERANCE
        return
    if units % rows:
        with pytest.raises(LayoutError, match=r"rows of .* would"):
            quiet(resistor_array, "res", "res_xhigh_po_0p35", 10.0, units, rows=rows)
        return
    drawn = quiet(resistor_array, "res", "res_xhigh_po_0p35", 10.0, units, rows=rows)
    assert drawn.offset <= CENTROID_TOLERANCE
    assert counts(drawn.array.pattern) == (units, units)


@pytest.mark.parametrize(
    "draw, arguments, message",
    [
        (pair, ("tail", UNIT, 9), "tail: units a side must be a whole number from 1 to 8, not 9"),
        (pair, ("tail", UNIT, 0), "tail: units a side must be a whole number from 1 to 8, not 0"),
        (mirror, ("bias", MIRROR_UNIT, 3, 2), "bias: inputs must be a whole number from 1 to 2, not 3"),
        (mirror, ("bias", MIRROR_UNIT, 0, 2), "bias: inputs must be a whole number from 1 to 2, not 0"),
        (mirror, ("bias", MIRROR_UNIT, 1, 0), "bias: the ratio must be a whole number of at least 1, not 0"),
        (resistor_array, ("ladder", "res_xhigh_po_0p35", 10.0, 0), "ladder: units a half must be a whole number from 1 to 8, not 0"),
        (mirror, ("bias", MIRROR_UNIT, 1, 9), "bias: the ratio must be a whole number from 1 to 8, not 9"),
        (resistor_array, ("ladder", "res_xhigh_po_0p35", 10.0, 9), "ladder: units a half must be a whole number from 1 to 8, not 9"),
    ],
)
def test_counts_past_the_range_refused(draw, arguments, message):
    with pytest.raises(LayoutError, match=f"^{message}$"):
        draw(magic.Script("case"), *arguments)


def test_refused_cells_of_the_first_try():
    with pytest.raises(NoCentroid) as refusal:
        mirror(magic.Script("case"), "bias", MIRROR_UNIT, 1, 3)
    assert refusal.value.best == ["AB", "BB"]
    assert str(refusal.value).startswith("bias: 1 and 3 units are both odd")
    assert "2 input units or a ratio of 2 or 4 would share one" in str(refusal.value)
    with pytest.warns(OffsetWarning):
        drawn = mirror(magic.Script("case"), "bias", MIRROR_UNIT, 1, 3, arrangement="interdigitated", rows=1, centroid="best")
    assert drawn.array.pattern == ["BABB"]
    assert drawn.offset == pytest.approx(2.12, abs=0.01)

    with pytest.raises(LayoutError) as refusal:
        pair(magic.Script("case"), "load", Unit("pfet_01v8", 4.0, 1.0), 3, arrangement="interdigitated", rows=1)
    assert "load: 3 and 3 units are both odd" in str(refusal.value)
    assert "2 or 4 units a side share one" in str(refusal.value)

    with pytest.raises(LayoutError) as refusal:
        resistor_array(magic.Script("case"), "divider", "res_xhigh_po_0p35", 10.0, 3, rows=2)
    assert str(refusal.value).startswith("divider: 3 units a half do not share evenly among 2 rows, and both counts are odd")
    assert "rows=1 with centroid='best' draws ABABBA" in str(refusal.value)


@pytest.mark.parametrize(
    "keywords, message",
    [
        ({"centroid": "closest"}, "centroid 'closest' is not one of exact, best"),
        ({"arrangement": "diagonal"}, "arrangement 'diagonal' is not one of"),
        ({"rows": "2"}, "needs two rows or more, not '2'"),
        ({"nets": {"Q": "X"}}, "nets names Q, which are no ports here"),
        ({"nets": ["S"]}, "nets must map port names"),
        ({"nets": {"S": "two words"}}, "is not one word"),
        ({"nets": {"DA": "S"}}, "gives the label S to two ports"),
    ],
)
def test_garbled_arguments_refused(keywords, message):
    with pytest.raises(LayoutError, match=message):
        pair(magic.Script("case"), "pair", UNIT, 4, **keywords)


@pytest.mark.parametrize("units", [None, "4", 2.0, True])
def test_garbled_counts_refused(units):
    with pytest.raises(LayoutError, match="whole number"):
        pair(magic.Script("case"), "pair", UNIT, units)
    with pytest.raises(LayoutError, match="whole number"):
        resistor_array(magic.Script("case"), "res", "res_xhigh_po_0p35", 10.0, units)


def test_best_offset_matches_the_hand_figure():
    # Pitch of the unit, 1.0 + 2 x 0.29 um wide plus the 0.6 um gap, and ABABBA leaves one pitch over three units.
    with pytest.warns(OffsetWarning, match="0.727 um apart"):
        drawn = pair(magic.Script("case"), "pair", UNIT, 3, arrangement="interdigitated", rows=1, centroid="best")
    assert drawn.array.pattern == ["ABABBA"]
    assert drawn.offset == pytest.approx(2.18 / 3, abs=1e-3)


def test_order_abab_drawn_with_its_offset_said():
    with pytest.warns(OffsetWarning, match="ABABABAB"):
        drawn = pair(magic.Script("case"), "pair", UNIT, 4, arrangement="interdigitated", rows=1, order="ABAB")
    assert drawn.offset == pytest.approx(2.18, abs=1e-3)


def every(first, second, rows):
    total = first + second
    columns = total // rows
    for chosen in combinations(range(total), first):
        letters = "".join("A" if index in chosen else "B" for index in range(total))
        yield [letters[row * columns : (row + 1) * columns] for row in range(rows)]


@pytest.mark.parametrize(
    "first, second, rows, pitch",
    [(3, 3, 1, (2.18, 6.88)), (3, 3, 2, (2.18, 6.88)), (3, 3, 2, (6.88, 2.18)), (1, 3, 2, (3.18, 6.0)), (1, 3, 2, (6.0, 3.18)), (5, 3, 1, (1.0, 1.0))],
)
def test_closest_is_the_least_of_every_arrangement(first, second, rows, pitch):
    chosen = closest(first, second, rows, pitch)
    least = min(distance(letters, pitch) for letters in every(first, second, rows))
    assert distance(chosen, pitch) == pytest.approx(least)
    assert counts(chosen) == (first, second)


@pytest.mark.parametrize("dx, dy", [(2.0, 0.5), (0.5, 2.0)])
def test_drawn_offset_is_the_larger_component(dx, dy):
    # One unit each side, placed by hand, so that the two components differ in both orders.
    from skylayout.pair import place_rows

    array = place_rows(magic.Script("case"), "pair", {"A": UNIT, "B": UNIT}, ["AB"], check_centroid=False)
    a, b = array.side("a")[0], array.side("b")[0]
    object.__setattr__(b, "x", a.x + dx)
    object.__setattr__(b, "y", a.y + dy)
    assert array.offset == pytest.approx(max(dx, dy))


def test_point_symmetric_rows_share_the_middle():
    for first, second, rows in [(2, 6, 2), (1, 8, 3), (2, 4, 3), (4, 4, 4)]:
        letters = point_symmetric(first, second, rows)
        assert counts(letters) == (first, second)
        assert distance(letters) == 0
    assert point_symmetric(3, 3, 2) is None


def test_dry_runs_match_the_drawn_rows():
    assert pattern("interdigitated", 4, 4) == ["ABBAABBA"]
    assert mirror_pattern(2, 4) == ["BBABB", "BBABB"]
    assert mirror_pattern(1, 3, arrangement="interdigitated", rows=1, centroid="best") == ["BABB"]
    assert resistor_pattern(3, centroid="best") == ["ABABBA"]
    drawn = quiet(mirror, "mirror", MIRROR_UNIT, 2, 4)
    assert drawn.array.pattern == mirror_pattern(2, 4)


def test_placement_moves_the_whole_primitive():
    cases = [
        (pair, ("pair", UNIT, 4)),
        (mirror, ("mirror", MIRROR_UNIT, 2, 4)),
        (resistor_array, ("res", "res_xhigh_po_0p35", 10.0, 4)),
        (capacitor_array, ("mim", 5.0, 5.0, 4)),
        (capacitor, ("cx", 5.0, 5.0)),
        (serpentine, ("rbias", "res_xhigh_po_0p35", 25.0, 4)),
    ]
    for draw, arguments in cases:
        here = draw(magic.Script("case"), *arguments)
        there = draw(magic.Script("case"), *arguments, x=12.5, y=-7.0)
        assert there.ring.outer.x0 == pytest.approx(here.ring.outer.x0 + 12.5)
        assert there.ring.outer.y1 == pytest.approx(here.ring.outer.y1 - 7.0)
        for net, rect in here.ports.items():
            assert there.ports[net].cx == pytest.approx(rect.cx + 12.5)
            assert there.ports[net].cy == pytest.approx(rect.cy - 7.0)


def test_two_primitives_in_one_cell_number_their_own_ports():
    script = magic.Script("stage")
    first = pair(script, "pair", UNIT, 2, nets={"S": None, "B": None})
    mirror(script, "tail", UNIT, 2, 2, x=first.ring.outer.x1 + 3.0, nets={"IN": "BIAS", "OUT": None, "S": "VSS"})
    labels = [line.split()[1] for line in script.lines if line.startswith("label ")]
    indices = [int(line.split()[2]) for line in script.lines if line.startswith("port make")]
    assert labels == ["DA", "DB", "GA", "GB", "BIAS", "VSS", "B"]
    assert indices == [1, 2, 3, 4, 5, 6, 7]
