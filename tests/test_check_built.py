import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from skylayout import check

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = ("pair_interdigitated", "pair_centroid", "pair_pfet", "mirror", "res_array", "mim_array", "pair_three", "mirror_three", "res_three")
EXAMPLE = "tail_pair"

# Resistor rows need only their end dummies.
WITH_DUMMY_ROWS = tuple(name for name in PRIMITIVES if not name.startswith("res_")) + ("lvref",)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    commands = {
        name: [sys.executable, "generators/primitives_layout.py", "params/primitives.toml", name, str(folder / f"{name}.gds")]
        for name in PRIMITIVES
    }
    commands["lvref"] = [sys.executable, "generators/lvref_layout.py", "params/lvref_buffered.toml", str(folder / "lvref.gds")]
    commands[EXAMPLE] = [sys.executable, f"examples/{EXAMPLE}/{EXAMPLE}.py", str(folder / f"{EXAMPLE}.gds")]
    for name, command in commands.items():
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    return folder


# lvref holds its arrays in cells of their own; the cases act on the core's cell.
HOLDERS = {"lvref": "lvref_core"}


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    holder = HOLDERS.get(Path(path).stem)
    return layout, layout.cell(holder) if holder else layout.top_cell()


def units(top):
    found = []
    for instance in top.each_inst():
        name = instance.property(check.NAME_PROPERTY)
        if name is not None and check.UNIT_NAME.match(str(name)):
            found.append((str(name), instance))
    return found


def dummy_rows(top):
    dummies = [(instance.bbox().center().y, name, instance) for name, instance in units(top) if "__dummy" in name]
    lowest = min(y for y, _, _ in dummies)
    return [instance for y, _, instance in dummies if y == lowest]


def end_dummy(top, side):
    """The dummy at the left or right end of the lowest row that holds active units."""
    active = [instance for name, instance in units(top) if "__dummy" not in name]
    row_y = min(instance.bbox().center().y for instance in active)
    row = [instance for name, instance in units(top) if instance.bbox().center().y == row_y]
    return min(row, key=lambda instance: instance.bbox().left) if side == "left" else max(row, key=lambda instance: instance.bbox().right)


def remove(layout, instance):
    """Delete a unit and the cell it leaves without a parent, which would become a second top cell."""
    cell = instance.cell_index
    instance.delete()
    if layout.cell(cell).parent_cells() == 0:
        layout.prune_cell(cell, -1)


def cut_tap(layout, top, box):
    tap = layout.layer(*check.TAP)
    kept = db.Region(top.shapes(tap)) - db.Region(box)
    top.shapes(tap).clear()
    top.shapes(tap).insert(kept)


def ring_side(layout, top):
    """A box across the left side of the innermost tap ring, at its middle."""
    tap = db.Region(top.shapes(layout.layer(*check.TAP))).merged()
    rings = [polygon for polygon in tap.each() if polygon.holes()]
    inner = min(rings, key=lambda polygon: polygon.bbox().area())
    box = inner.bbox()
    middle = box.center().y
    return db.Box(box.left - 10, middle - 500, box.left + 1000, middle + 500)


def findings_of(layout, path):
    layout.write(str(path))
    return check.check_file(path)


@pytest.mark.parametrize("name", PRIMITIVES + ("lvref", EXAMPLE))
def test_built_layouts_pass(built, name):
    assert check.check_file(built / f"{name}.gds") == []


@pytest.mark.parametrize("name", PRIMITIVES + ("lvref", EXAMPLE))
def test_ring_removed_fails(built, name, tmp_path):
    layout, top = load(built / f"{name}.gds")
    top.shapes(layout.layer(*check.TAP)).clear()
    found = findings_of(layout, tmp_path / "case.gds")
    assert found and all(finding.startswith("guard ring missing") for finding in found)


@pytest.mark.parametrize("name", PRIMITIVES + ("lvref",))
def test_ring_gap_fails(built, name, tmp_path):
    layout, top = load(built / f"{name}.gds")
    cut_tap(layout, top, ring_side(layout, top))
    found = findings_of(layout, tmp_path / "case.gds")
    assert any(finding.startswith("guard ring missing") for finding in found)


@pytest.mark.parametrize("name", WITH_DUMMY_ROWS)
def test_dummy_row_removed_fails(built, name, tmp_path):
    layout, top = load(built / f"{name}.gds")
    for instance in dummy_rows(top):
        remove(layout, instance)
    found = findings_of(layout, tmp_path / "case.gds")
    assert any(finding.startswith("dummy row missing") for finding in found)


@pytest.mark.parametrize("name", WITH_DUMMY_ROWS)
def test_dummy_missing_inside_dummy_row_fails(built, name, tmp_path):
    layout, top = load(built / f"{name}.gds")
    row = sorted(dummy_rows(top), key=lambda instance: instance.bbox().left)
    remove(layout, row[len(row) // 2])
    found = findings_of(layout, tmp_path / "case.gds")
    assert any(finding.startswith("dummy row missing") and "has no unit under" in finding for finding in found)


@pytest.mark.parametrize("side", ("left", "right"))
@pytest.mark.parametrize("name", PRIMITIVES + ("lvref",))
def test_end_dummy_removed_fails(built, name, side, tmp_path):
    layout, top = load(built / f"{name}.gds")
    remove(layout, end_dummy(top, side))
    found = findings_of(layout, tmp_path / "case.gds")
    assert any(finding.startswith("dummy row missing") and f"{side} end" in finding for finding in found)


@pytest.mark.parametrize("name", PRIMITIVES + ("lvref",))
def test_one_cut_removed_fails(built, name, tmp_path):
    """The first routing via inside the first active unit by name that holds one, taken out of the cell that holds the array.

    lvref's M1 units hold no routing via of their own, since their strips join on metal1.
    """
    layout, top = load(built / f"{name}.gds")
    for unit, instance in sorted((item for item in units(top) if "__dummy" not in item[0]), key=lambda item: item[0]):
        box = instance.bbox()
        found_via = None
        for layer in ("via1", "via2", "via3", "via4"):
            shapes = top.shapes(layout.layer(*check.CUTS[layer]))
            inside = [shape for shape in shapes.each() if box.contains(shape.bbox().center())]
            if inside:
                found_via = (shapes, inside[0])
                break
        if found_via:
            found_via[0].erase(found_via[1])
            break
    else:
        pytest.fail(f"{name}: no active unit holds a routing via")
    found = findings_of(layout, tmp_path / "case.gds")
    assert len(found) == 1
    assert found[0].startswith("unit contacts differ") and f" {unit} has " in found[0]


def run_check(*paths):
    return subprocess.run([sys.executable, "-m", "skylayout.check", *map(str, paths)], cwd=ROOT, capture_output=True, text=True)


def test_command_passes_built_layouts(built):
    result = run_check(*(built / f"{name}.gds" for name in PRIMITIVES + ("lvref",)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("layout check PASS") == len(PRIMITIVES) + 1


def test_command_fails_missing_gds(built, tmp_path):
    result = run_check(built / "pair_centroid.gds", tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no file" in result.stderr


def test_command_fails_truncated_gds(built, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((built / "pair_centroid.gds").read_bytes()[:600])
    result = run_check(truncated)
    assert result.returncode == 2
    assert "layout check PASS" not in result.stdout


def test_command_fails_text_as_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("pair_centroid\n")
    result = run_check(garbled)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr
