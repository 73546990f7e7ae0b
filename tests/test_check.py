from collections import Counter

import klayout.db as db
import pytest

from skylayout import check

PITCH_X = 1.5
PITCH_Y = 2.5
ROLES = {"d": "dummy", "a": "a", "b": "b"}
CLEAN = ["dddd", "daad", "dbbd", "dddd"]


def device(layout, name, width=1.0, height=2.0, kind="transistor"):
    cell = layout.create_cell(name)
    body = db.DBox(width / 2 - 0.1, 0, width / 2 + 0.1, height)
    if kind == "transistor":
        cell.shapes(layout.layer(65, 20)).insert(db.DBox(0, 0.3, width, height - 0.3))
        cell.shapes(layout.layer(66, 20)).insert(body)
    elif kind == "resistor":
        cell.shapes(layout.layer(66, 20)).insert(body)
        cell.shapes(layout.layer(66, 13)).insert(db.DBox(0, 0.3, width, height - 0.3))
    else:
        cell.shapes(layout.layer(89, 44)).insert(db.DBox(0.1, 0.1, width - 0.1, height - 0.1))
    return cell


def place(parent, cell, name, x, y):
    instance = parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    if name is not None:
        instance.set_property(61, name)
    return instance


def grid(rows, array="pair"):
    """Placements (name, x, y) of an array drawn bottom row first, d for a dummy and . for an empty place."""
    counts = Counter()
    placements = []
    for row, line in enumerate(rows):
        for column, letter in enumerate(line):
            if letter == ".":
                continue
            role = ROLES[letter]
            placements.append((f"{array}__{role}{counts[role]}", column * PITCH_X, row * PITCH_Y))
            counts[role] += 1
    return placements


def ring(cell, x0, y0, x1, y1, width=0.5, gap=False):
    tap = cell.layout().layer(65, 44)
    sides = [
        db.DBox(x0 - width, y0 - width, x1 + width, y0),
        db.DBox(x0 - width, y1, x1 + width, y1 + width),
        db.DBox(x0 - width, y0, x0, y1),
    ]
    if gap:
        middle = (y0 + y1) / 2
        sides += [db.DBox(x1, y0, x1 + width, middle - 0.2), db.DBox(x1, middle + 0.2, x1 + width, y1)]
    else:
        sides.append(db.DBox(x1, y0, x1 + width, y1))
    for side in sides:
        cell.shapes(tap).insert(side)


def around(rows, margin=0.5):
    return -margin, -margin, (len(rows[0]) - 1) * PITCH_X + 1.0 + margin, (len(rows) - 1) * PITCH_Y + 2.0 + margin


def layout_of(rows=CLEAN, common_ring=True, sizes=None, kind="transistor", kinds=None):
    """A top with one array, where sizes gives some units another width and height, centred on the row."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    unit = device(layout, "unit", kind=kind)
    for name, x, y in grid(rows):
        if kinds and name in kinds:
            place(top, device(layout, name, kind=kinds[name]), name, x, y)
            continue
        if sizes and name in sizes:
            width, height = sizes[name]
            place(top, device(layout, name, width, height), name, x, y + 1.0 - height / 2)
        else:
            place(top, unit, name, x, y)
    if common_ring:
        ring(top, *around(rows))
    return layout, top, unit


def findings(tmp_path, layout):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return check.check_file(path)


def test_clean_array_passes(tmp_path):
    layout, _, _ = layout_of()
    assert findings(tmp_path, layout) == []


def test_clean_array_in_subcell_passes(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("TOP")
    block = layout.create_cell("BLOCK")
    unit = device(layout, "unit")
    for name, x, y in grid(CLEAN):
        place(block, unit, name, x, y)
    place(top, block, None, 10, 20)
    x0, y0, x1, y1 = around(CLEAN)
    ring(top, x0 + 10, y0 + 20, x1 + 10, y1 + 20)
    assert findings(tmp_path, layout) == []


def test_no_ring_fails(tmp_path):
    layout, _, _ = layout_of(common_ring=False)
    found = findings(tmp_path, layout)
    assert any(line.startswith("guard ring missing: TOP: 16 devices") for line in found)
    assert any("TOP array pair: no closed ring around all 16 units" in line for line in found)


def test_ring_with_gap_fails(tmp_path):
    layout, top, _ = layout_of(common_ring=False)
    ring(top, *around(CLEAN), gap=True)
    assert any("guard ring missing: TOP array pair" in line for line in findings(tmp_path, layout))


def test_device_rings_without_common_ring_fail(tmp_path):
    layout, top, _ = layout_of(common_ring=False)
    for _, x, y in grid(CLEAN):
        ring(top, x - 0.05, y - 0.05, x + 1.05, y + 2.05, width=0.15)
    assert findings(tmp_path, layout) == ["guard ring missing: TOP array pair: no closed ring around all 16 units"]


def test_common_ring_with_foreign_device_fails(tmp_path):
    layout, top, unit = layout_of(common_ring=False)
    place(top, unit, "MHEAD", 6.5, 0)
    x0, y0, x1, y1 = around(CLEAN)
    ring(top, x0, y0, x1 + 2, y1)
    (line,) = findings(tmp_path, layout)
    assert "TOP array pair: every closed ring around its 16 units also encloses 1 other device, the first at (7.000, 1.000) um" in line


def test_device_beside_ring_fails(tmp_path):
    layout, top, unit = layout_of()
    place(top, unit, "MHEAD", 8, 0)
    assert findings(tmp_path, layout) == [
        "guard ring missing: TOP: 1 device lies inside no closed tap ring, the first at (8.500, 1.000) um"
    ]


@pytest.mark.parametrize(
    "rows, expected",
    [
        (["daad", "dbbd", "dddd"], "row 1 (below) holds active units pair__a0, pair__a1"),
        (["dddd", "daad", "dbbd"], "row 3 (above) holds active units pair__b0, pair__b1"),
    ],
)
def test_missing_dummy_row_fails(tmp_path, rows, expected):
    layout, _, _ = layout_of(rows)
    found = findings(tmp_path, layout)
    assert f"dummy row missing: TOP array pair: {expected}" in found


@pytest.mark.parametrize(
    "rows, expected",
    [
        (["dddd", "aaad", "dbbd", "dddd"], "row 2 left end is pair__a0, not a dummy"),
        (["dddd", "daad", "dbbb", "dddd"], "row 3 right end is pair__b2, not a dummy"),
    ],
)
def test_missing_end_dummy_fails(tmp_path, rows, expected):
    layout, _, _ = layout_of(rows)
    assert findings(tmp_path, layout) == [f"dummy row missing: TOP array pair: {expected}"]


@pytest.mark.parametrize("dummy, side", [("pair__dummy3", "row 1 (below)"), ("pair__dummy11", "row 4 (above)")])
@pytest.mark.parametrize("short, passes", [(0.009, True), (0.011, False)])
def test_short_dummy_row(tmp_path, dummy, side, short, passes):
    layout, _, _ = layout_of(sizes={dummy: (1.0 - short, 2.0)})
    found = findings(tmp_path, layout)
    if passes:
        assert found == []
    else:
        (line,) = found
        assert line.startswith(f"dummy row missing: TOP array pair: {side} spans")


@pytest.mark.parametrize(
    "rows, expected",
    [
        (["dd.d", "daad", "dbbd", "dddd"], "row 1 (below) has no unit under pair__a1"),
        (["dddd", "daad", "dbbd", "d.dd"], "row 4 (above) has no unit over pair__b0"),
    ],
)
def test_gap_in_dummy_row_fails(tmp_path, rows, expected):
    layout, _, _ = layout_of(rows)
    assert findings(tmp_path, layout) == [f"dummy row missing: TOP array pair: {expected}"]


@pytest.mark.parametrize("narrow, passes", [(0.009, True), (0.011, False)])
def test_narrow_dummy_beside_unit_centre(tmp_path, narrow, passes):
    layout, _, _ = layout_of(sizes={"pair__dummy1": (0.5 - narrow, 2.0)})
    found = findings(tmp_path, layout)
    if passes:
        assert found == []
    else:
        assert found == ["dummy row missing: TOP array pair: row 1 (below) has no unit under pair__a0"]


def test_unequal_heights_cluster_as_one_row(tmp_path):
    layout, _, _ = layout_of(sizes={"pair__a0": (1.0, 1.2), "pair__a1": (1.0, 2.8)})
    assert findings(tmp_path, layout) == []


def test_resistor_row_needs_no_dummy_rows(tmp_path):
    layout, _, _ = layout_of(["dabbad"], kind="resistor")
    assert findings(tmp_path, layout) == []


@pytest.mark.parametrize(
    "rows, expected",
    [
        (["abbad"], "row 1 left end is pair__a0, not a dummy"),
        (["dabbadd", "dbaab"], "row 2 right end is pair__b3, not a dummy"),
    ],
)
def test_resistor_row_without_end_dummy_fails(tmp_path, rows, expected):
    layout, _, _ = layout_of(rows, kind="resistor")
    assert findings(tmp_path, layout) == [f"dummy row missing: TOP array pair: {expected}"]


def test_capacitor_array_passes(tmp_path):
    layout, _, _ = layout_of(kind="capacitor")
    assert findings(tmp_path, layout) == []


def test_capacitor_array_needs_dummy_rows(tmp_path):
    layout, _, _ = layout_of(["daad", "dbbd", "dddd"], kind="capacitor")
    assert "dummy row missing: TOP array pair: row 1 (below) holds active units pair__a0, pair__a1" in findings(tmp_path, layout)


@pytest.mark.parametrize("kind", ["resistor", "capacitor"])
def test_resistors_and_capacitors_need_a_ring(tmp_path, kind):
    layout, _, _ = layout_of(kind=kind, common_ring=False)
    found = findings(tmp_path, layout)
    assert found[0] == "guard ring missing: TOP: 16 devices lie inside no closed tap ring, the first at (0.500, 1.000) um"


@pytest.mark.parametrize("first, second", [("resistor", "transistor"), ("transistor", "resistor")])
def test_mixed_kinds_in_one_array_fail(tmp_path, first, second):
    layout, _, _ = layout_of(kind=first, kinds={"pair__b1": second})
    assert findings(tmp_path, layout) == ["dummy row missing: TOP array pair: its active units do not each hold one device of one kind"]


def contacted(vias=None, split=False, via_cell=False):
    """CLEAN with two via1 on every active unit and two licon in the unit drawing.

    vias gives other via1 counts by unit name, split draws the b units from a cell of their own, and via_cell
    puts each unit's via1 into an arrayed cell of one via.
    """
    vias = vias or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    unit = device(layout, "unit")
    cells = {"a": unit, "b": device(layout, "unit_b") if split else unit, "dummy": unit}
    for cell in [unit, cells["b"]] if split else [unit]:
        for x in (0.1, 0.7):
            cell.shapes(layout.layer(66, 44)).insert(db.DBox(x, 0.1, x + 0.17, 0.27))
    if via_cell:
        cut = layout.create_cell("via1")
        cut.shapes(layout.layer(68, 44)).insert(db.DBox(0, 0, 0.15, 0.15))

    for name, x, y in grid(CLEAN):
        role = check.UNIT_NAME.match(name)["role"]
        place(top, cells[role], name, x, y)
        if role == "dummy":
            continue
        count = vias.get(name, 2)
        if via_cell and count:
            step = db.DVector(0.3, 0)
            top.insert(db.DCellInstArray(cut.cell_index(), db.DTrans(db.DVector(x + 0.2, y + 0.8)), step, db.DVector(0, 0.3), count, 1))
            continue
        for number in range(count):
            top.shapes(layout.layer(68, 44)).insert(db.DBox(x + 0.2 + 0.3 * number, y + 0.8, x + 0.35 + 0.3 * number, y + 0.95))
    ring(top, *around(CLEAN))
    return layout


def test_alike_units_pass(tmp_path):
    assert findings(tmp_path, contacted()) == []


def test_vias_in_a_cell_of_their_own_count(tmp_path):
    assert findings(tmp_path, contacted(via_cell=True)) == []
    assert findings(tmp_path, contacted({"pair__b1": 1}, via_cell=True)) == [
        "unit contacts differ: TOP array pair: pair__b1 has 1 via1, the other 3 units of unit have 2"
    ]


@pytest.mark.parametrize("odd", ["pair__a0", "pair__a1", "pair__b0", "pair__b1"])
@pytest.mark.parametrize("count", [1, 3])
def test_one_via_more_or_less_fails(tmp_path, odd, count):
    assert findings(tmp_path, contacted({odd: count})) == [
        f"unit contacts differ: TOP array pair: {odd} has {count} via1, the other 3 units of unit have 2"
    ]


def test_unit_without_via_fails(tmp_path):
    assert findings(tmp_path, contacted({"pair__a1": 0})) == [
        "unit contacts differ: TOP array pair: pair__a1 has 0 via1, the other 3 units of unit have 2"
    ]


def test_dummies_are_not_compared(tmp_path):
    layout = contacted()
    top = layout.top_cell()
    top.shapes(layout.layer(68, 44)).insert(db.DBox(0.2, 0.8, 0.35, 0.95))
    assert findings(tmp_path, layout) == []


def test_groups_of_different_cells_pass(tmp_path):
    layout = contacted({"pair__b0": 3, "pair__b1": 3}, split=True)
    assert findings(tmp_path, layout) == []


@pytest.mark.parametrize("odd", ["pair__b0", "pair__b1"])
def test_two_units_that_differ_are_both_named(tmp_path, odd):
    counts = {"pair__b0": 2, "pair__b1": 2, odd: 1}
    assert findings(tmp_path, contacted(counts, split=True)) == [
        f"unit contacts differ: TOP array pair: pair__b0 has {counts['pair__b0']} via1 and pair__b1 has "
        f"{counts['pair__b1']}, the only two units of unit_b"
    ]


def test_same_cell_split_in_halves_fails(tmp_path):
    assert findings(tmp_path, contacted({"pair__b0": 3, "pair__b1": 3})) == [
        "unit contacts differ: TOP array pair: the 4 units of unit share no most common count of via1, "
        "pair__a0 has 2, pair__a1 has 2, pair__b0 has 3 and pair__b1 has 3"
    ]


def test_two_odd_units_are_each_named(tmp_path):
    layout = contacted({"pair__a0": 1, "pair__b1": 3})
    assert findings(tmp_path, layout) == [
        "unit contacts differ: TOP array pair: pair__a0 has 1 via1, most units of unit have 2",
        "unit contacts differ: TOP array pair: pair__b1 has 3 via1, most units of unit have 2",
    ]


def no_cell(path):
    db.Layout().write(str(path))


def no_transistor(path):
    layout = db.Layout()
    ring(layout.create_cell("TOP"), 0, 0, 5, 5)
    layout.write(str(path))


def only_dummies(path):
    layout, _, _ = layout_of(["ddd", "ddd", "ddd"])
    layout.write(str(path))


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda path: None, "no file"),
        (lambda path: path.write_text("not a layout\n"), "is not a GDS file"),
        (no_cell, "has 0 top cells"),
        (no_transistor, "TOP in"),
        (only_dummies, "TOP array pair has no active unit"),
    ],
)
def test_unreadable_input_exits_2(tmp_path, capsys, make, message):
    path = tmp_path / "input.gds"
    make(path)
    assert check.main(["check", str(path)]) == 2
    error = capsys.readouterr().err
    assert f"layout check ERROR {path}" in error
    assert message in error


def test_crash_never_passes(tmp_path, capsys, monkeypatch):
    layout, _, _ = layout_of()
    path = tmp_path / "clean.gds"
    layout.write(str(path))
    monkeypatch.setattr(check, "rows", None)
    assert check.main(["check", str(path)]) != 0
    assert "the check stopped" in capsys.readouterr().err


def test_main_exit_and_lines(tmp_path, capsys):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    layout_of()[0].write(str(good))
    layout_of(common_ring=False)[0].write(str(bad))

    assert check.main(["check", str(good)]) == 0
    assert capsys.readouterr().out == f"layout check PASS {good}: TOP, 16 devices, 1 arrays\n"

    assert check.main(["check", str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"layout check PASS {good}")
    assert lines[-1] == f"layout check FAIL {bad}: 2 findings"
