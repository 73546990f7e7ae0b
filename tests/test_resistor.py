from pathlib import Path

import pytest

from skylayout import magic
from skylayout.pair import LayoutError
from skylayout.params import ResistorInstance, read_primitives
from skylayout.resistor import TRACK, TIE, pattern, resistor_array, serpentine
from skylayout.route import Rect

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = ROOT / "params" / "primitives.toml"
DEVICE = "res_xhigh_po_0p35"


def build(units=4, connection="series", rows=1, device=DEVICE, l=10.0):
    script = magic.Script("case")
    return script, resistor_array(script, "res", device, l, units, connection=connection, rows=rows)


def painted(script, layer):
    rects = []
    for box, line in zip(script.lines, script.lines[1:]):
        if line == f"paint {layer}" and box.startswith("box "):
            rects.append(Rect(*(float(value.removesuffix("um")) for value in box.split()[1:])))
    return rects


def touches(first, second):
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


def holds(rect, x, y):
    return rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1


def nets(script):
    """Groups of second- and third-metal shapes joined by overlap or by a via2 cut, by index."""
    shapes = [("metal2", rect) for rect in painted(script, "metal2")] + [("metal3", rect) for rect in painted(script, "metal3")]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(first, second):
        parent[root(first)] = root(second)

    for first, (layer, rect) in enumerate(shapes):
        for second in range(first):
            if shapes[second][0] == layer and touches(rect, shapes[second][1]):
                join(first, second)
    for cut in painted(script, "via2"):
        below = [index for index, (layer, rect) in enumerate(shapes) if layer == "metal2" and holds(rect, cut.cx, cut.cy)]
        above = [index for index, (layer, rect) in enumerate(shapes) if layer == "metal3" and holds(rect, cut.cx, cut.cy)]
        assert below and above, f"via2 at ({cut.cx}, {cut.cy}) lands on no strap"
        for index in below + above:
            join(index, below[0])

    def net_at(x, y, layer="metal2"):
        found = {root(index) for index, (kind, rect) in enumerate(shapes) if kind == layer and holds(rect, x, y)}
        assert len(found) == 1, f"({x}, {y}) lies on {len(found)} {layer} nets"
        return found.pop()

    return net_at


def unit_nets(script, drawn):
    """Each active unit's top and bottom nets, found through the via1 cuts on its ends."""
    net_at = nets(script)
    cuts = {(round(cut.cx, 3), round(cut.cy, 3)) for cut in painted(script, "via1")}
    ends = {}
    for member in drawn.array.members:
        if member.dummy:
            continue
        bar = member.instance
        found = []
        for end in ("top", "bottom"):
            y = bar.level(end, TRACK[member.side, end])
            assert (round(bar.cx, 3), round(y, 3)) in cuts, f"{bar.name} has no via on its {end} end"
            found.append(net_at(bar.cx, y))
        ends[bar.name] = (member.side, *found)
    return net_at, ends


def test_one_row_repeats_abba():
    assert pattern(4) == ["ABBAABBA"]
    assert pattern(2) == ["ABBA"]


@pytest.mark.parametrize(
    "units, rows, expected",
    [(4, 2, ["ABBA", "BAAB"]), (6, 2, ["ABABAB", "BABABA"]), (6, 3, ["ABBA", "BAAB", "ABBA"])],
)
def test_rows_swap_halves(units, rows, expected):
    assert pattern(units, rows) == expected


@pytest.mark.parametrize("units, rows", [(4, 1), (4, 2), (6, 2), (6, 3), (8, 4), (2, 2)])
def test_halves_share_a_centroid(units, rows):
    letters = pattern(units, rows)
    for letter in "AB":
        assert sum(row.count(letter) for row in letters) == units
    places = {
        letter: [(column, row) for row, text in enumerate(letters) for column, found in enumerate(text) if found == letter]
        for letter in "AB"
    }
    means = {letter: tuple(sum(axis) / len(points) for axis in zip(*points)) for letter, points in places.items()}
    assert means["A"] == pytest.approx(means["B"])


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((3, 1), "both odd"),
        ((1, 1), "both odd"),
        ((5, 2), "share evenly"),
        ((4, 0), "at least one row"),
        ((0, 1), "at least one unit"),
        ((4.0, 1), "at least one unit"),
    ],
)
def test_unbalanced_rows_refused(arguments, message):
    with pytest.raises(LayoutError, match=message):
        pattern(*arguments)


@pytest.mark.parametrize(
    "keywords, message",
    [
        ({"device": "res_high_po_0p35"}, "not one of"),
        ({"l": 0.3}, "under"),
        ({"l": 10.005}, "multiple of"),
        ({"connection": "ladder"}, "not one of"),
        ({"units": 3}, "both odd"),
    ],
)
def test_impossible_arrays_refused(keywords, message):
    with pytest.raises(LayoutError, match=message):
        build(**keywords)


def test_units_drawn_by_the_kit_generator():
    script, drawn = build()
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    names = [line.split()[2] for line in calls]
    assert names == ["res__dummy1", "res__a1", "res__b1", "res__b2", "res__a2", "res__a3", "res__b3", "res__b4", "res__a4", "res__dummy2"]
    assert all(line.split()[1] == "sky130::sky130_fd_pr__res_xhigh_po_0p35" for line in calls)
    assert all(line.endswith("w 0.350 l 10.000 nx 1 guard 0") for line in calls)
    checks = [line for line in script.lines if line.startswith("if {[box values] ne")]
    assert len(checks) == len(calls)
    assert '"0 0 70 2832"' in checks[0]


def test_every_row_ends_in_dummies():
    _, drawn = build(units=6, rows=3, l=5.0)
    assert len(drawn.array.rows) == 3
    for row in drawn.array.rows:
        assert row[0].dummy and row[-1].dummy
        assert not any(member.dummy for member in row[1:-1])


@pytest.mark.parametrize("rows", [1, 2])
def test_dummy_ends_tied_to_the_ring(rows):
    script, drawn = build(rows=rows)
    ring = drawn.ring
    straps = painted(script, "metal1")
    for bar in drawn.array.dummies:
        for end in ("top", "bottom"):
            y = bar.level(end, TIE)
            ties = [rect for rect in straps if holds(rect, bar.cx, y)]
            assert any(touches(rect, ring.left) or touches(rect, ring.right) for rect in ties), f"{bar.name} {end} is loose"


def test_ports_and_ring():
    script, drawn = build()
    assert list(drawn.ports) == ["PA", "NA", "PB", "NB", "SUB"]
    assert drawn.ports["SUB"] == drawn.ring.label.snapped()
    outline, inner = drawn.array.outline, drawn.ring.inner
    for net in ("PA", "PB"):
        assert inner.x0 < drawn.ports[net].x0 and drawn.ports[net].x1 < outline.x0
    for net in ("NA", "NB"):
        assert outline.x1 < drawn.ports[net].x0 and drawn.ports[net].x1 < inner.x1
    made = [line for line in script.lines if line.startswith("port make")]
    assert made == [f"port make {index}" for index in range(1, 6)]
    assert "port use ground" in script.lines


@pytest.mark.parametrize("units, rows", [(4, 1), (4, 2), (6, 2), (6, 3)])
def test_series_chains_run_from_p_to_n(units, rows):
    script, drawn = build(units=units, rows=rows, l=5.0)
    net_at, ends = unit_nets(script, drawn)
    for half in "ab":
        start = net_at(drawn.ports[f"P{half.upper()}"].cx, drawn.ports[f"P{half.upper()}"].cy)
        stop = net_at(drawn.ports[f"N{half.upper()}"].cx, drawn.ports[f"N{half.upper()}"].cy)
        left = {name: (top, bottom) for name, (side, top, bottom) in ends.items() if side == half}
        assert len(left) == units
        here, order = start, []
        while left:
            step = [name for name, pins in left.items() if here in pins]
            assert len(step) == 1, f"half {half}: {len(step)} units leave one node"
            top, bottom = left.pop(step[0])
            here = bottom if here == top else top
            order.append(step[0])
        assert here == stop
        assert len(set(order)) == units


@pytest.mark.parametrize("rows", [1, 2])
def test_parallel_halves_share_two_nets(rows):
    script, drawn = build(connection="parallel", rows=rows)
    net_at, ends = unit_nets(script, drawn)
    for half in "ab":
        letter = half.upper()
        top = net_at(drawn.ports[f"P{letter}"].cx, drawn.ports[f"P{letter}"].cy)
        bottom = net_at(drawn.ports[f"N{letter}"].cx, drawn.ports[f"N{letter}"].cy)
        pins = [(up, down) for side, up, down in ends.values() if side == half]
        assert len(pins) == 4 and set(pins) == {(top, bottom)}


@pytest.mark.parametrize("connection, rows", [("series", 1), ("series", 2), ("parallel", 1), ("parallel", 2)])
def test_halves_never_share_a_net(connection, rows):
    script, drawn = build(connection=connection, rows=rows)
    _, ends = unit_nets(script, drawn)
    nets_of = {half: {net for side, *pins in ends.values() if side == half for net in pins} for half in "ab"}
    assert not nets_of["a"] & nets_of["b"]


@pytest.mark.parametrize("units, rows", [(4, 1), (4, 2), (6, 2), (6, 3)])
def test_series_halves_wired_alike(units, rows):
    _, drawn = build(units=units, rows=rows, l=5.0)
    assert drawn.wiring["a"] == drawn.wiring["b"]
    assert drawn.wiring["a"].via1 == 2 * units


def test_parallel_halves_have_alike_vias():
    _, drawn = build(connection="parallel")
    first, second = drawn.wiring["a"], drawn.wiring["b"]
    assert (first.via1, first.via2) == (second.via1, second.via2)


def test_project_instance_builds():
    instance = read_primitives(PRIMITIVES)["res_array"]
    assert isinstance(instance, ResistorInstance)
    script = magic.Script(instance.name)
    drawn = resistor_array(script, "res", instance.device, instance.l, instance.units, connection=instance.connection, rows=instance.rows)
    assert len(drawn.array.side("a")) == len(drawn.array.side("b")) == instance.units
    assert len(drawn.array.dummies) == 2 * instance.rows
    ring = drawn.ring
    assert ring.inner.x0 < drawn.array.outline.x0 and drawn.array.outline.x1 < ring.inner.x1


def snake(segments=6, rows=1, l=5.0, **keywords):
    script = magic.Script("case")
    return script, serpentine(script, "chain", DEVICE, l, segments, rows=rows, **keywords)


@pytest.mark.parametrize("segments, rows", [(6, 1), (5, 1), (6, 2), (8, 2)])
def test_serpentine_rows_end_in_dummies(segments, rows):
    _, drawn = snake(segments, rows)
    assert len(drawn.array.rows) == rows
    for row in drawn.array.rows:
        assert row[0].dummy and row[-1].dummy
        assert len(row) == segments // rows + 2
        assert not any(member.dummy for member in row[1:-1])


@pytest.mark.parametrize("segments, rows, l", [(8, 1, 118.75), (38, 2, 25.0), (5, 1, 3.0)])
def test_serpentine_segments_add_up(segments, rows, l):
    script, drawn = snake(segments, rows, l)
    calls = [line for line in script.lines if line.startswith("magic::gencell") and "__a" in line]
    assert len(calls) == segments
    total = sum(float(line.split(" l ")[1].split()[0]) for line in calls)
    assert total == pytest.approx(segments * l, abs=1e-6)


@pytest.mark.parametrize("segments, rows", [(6, 1), (5, 1), (6, 2), (8, 2), (9, 3)])
def test_serpentine_chain_runs_from_p_to_n(segments, rows):
    script, drawn = snake(segments, rows)
    net_at, ends = unit_nets(script, drawn)
    here, stop = net_at(drawn.ports["P"].cx, drawn.ports["P"].cy), net_at(drawn.ports["N"].cx, drawn.ports["N"].cy)
    assert here != stop
    left = {name: (top, bottom) for name, (_, top, bottom) in ends.items()}
    assert len(left) == segments
    while left:
        step = [name for name, pins in left.items() if here in pins]
        assert len(step) == 1, f"{len(step)} bars leave one node"
        top, bottom = left.pop(step[0])
        here = bottom if here == top else top
    assert here == stop


@pytest.mark.parametrize("rows", [1, 2])
def test_serpentine_dummies_tied_to_its_ring(rows):
    script, drawn = snake(6, rows)
    straps = painted(script, "metal1")
    assert len(drawn.array.dummies) == 2 * rows
    for bar in drawn.array.dummies:
        for end in ("top", "bottom"):
            y = bar.level(end, TIE)
            ties = [rect for rect in straps if holds(rect, bar.cx, y)]
            assert any(touches(rect, drawn.ring.left) or touches(rect, drawn.ring.right) for rect in ties), f"{bar.name} {end} is loose"


def test_serpentine_labels_only_when_asked():
    script, drawn = snake()
    assert list(drawn.ports) == ["P", "N", "SUB"]
    assert drawn.ports["SUB"] == drawn.ring.label.snapped()
    assert not [line for line in script.lines if line.startswith(("label", "port"))]
    script, drawn = snake(body="VSS", label=True)
    assert list(drawn.ports) == ["P", "N", "VSS"]
    labels = [line.split()[1] for line in script.lines if line.startswith("label")]
    made = [line for line in script.lines if line.startswith("port make")]
    assert labels == ["VSS", "P", "N"]
    assert sorted(made) == [f"port make {index}" for index in range(1, 4)]


def test_serpentine_moves_whole():
    _, home = snake(6, 2)
    _, moved = snake(6, 2, x=10.0, y=-4.0)
    for first, second in zip(home.array.members, moved.array.members):
        assert (second.instance.x, second.instance.y) == pytest.approx((first.instance.x + 10.0, first.instance.y - 4.0))
    for net in ("P", "N"):
        assert moved.ports[net].cx == pytest.approx(home.ports[net].cx + 10.0)
        assert moved.ports[net].cy == pytest.approx(home.ports[net].cy - 4.0)
    assert moved.ring.outer.x0 == pytest.approx(home.ring.outer.x0 + 10.0)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((0, 1), "at least one segment"),
        ((6.0, 1), "at least one segment"),
        ((6, 0), "at least one row"),
        ((6, 4), "share evenly"),
    ],
)
def test_serpentine_refuses_impossible_chains(arguments, message):
    with pytest.raises(LayoutError, match=message):
        snake(*arguments)


@pytest.mark.parametrize("keywords, message", [({"l": 0.3}, "under"), ({"l": 10.005}, "multiple of")])
def test_serpentine_refuses_bad_bars(keywords, message):
    with pytest.raises(LayoutError, match=message):
        snake(**keywords)
