import copy
import re
from pathlib import Path

import pytest

from generators.lvref_cells import buffer
from generators.lvref_parameters import read_buffered
from skylayout import magic
from skylayout.pair import LayoutError
from skylayout.route import GRID, Rect

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "params" / "lvref_buffered.toml"
SCHEMATIC_PORTS = ("VDDA", "VSS", "INP", "OUT", "PBIAS", "NBIAS", "PCASCODE", "ENB")
SUPPLIES = {"VDDA": "power", "VSS": "ground"}
BOTTOM_PORTS = ("VDDA", "INP", "OUT", "PBIAS", "NBIAS", "PCASCODE", "ENB")
PORT_WIDTH = 0.4
PORT_SPACING = 1.5
BOX = re.compile(r"^box (\S+)um (\S+)um (\S+)um (\S+)um$")
KIT_CALL = re.compile(r"^magic::gencell sky130::sky130_fd_pr__(\w+) (\w+) w (\S+) l (\S+) nf 1 guard 0$")
KIT_BOX = re.compile(r'^if \{\[box values\] ne "(-?\d+) (-?\d+) (-?\d+) (-?\d+)"\}')


@pytest.fixture(scope="module")
def parts():
    return read_buffered(PARAMETERS)["buffer"]


def drawn(parts):
    script = magic.Script(buffer.NAME)
    cell = buffer.draw(script, parts)
    return script.lines, cell


@pytest.fixture(scope="module")
def built(parts):
    return drawn(parts)


def labels(lines):
    found = []
    for index, line in enumerate(lines):
        if line.startswith("label "):
            box = BOX.match(lines[index - 1])
            assert box, f"label without a box before it: {line}"
            words = line.split()
            extras = lines[index + 1 : index + 4]
            make = [int(extra.split()[2]) for extra in extras if extra.startswith("port make ")]
            use = [extra.split()[2] for extra in extras if extra.startswith("port use ")]
            found.append((words[1], words[-1], Rect(*(float(value) for value in box.groups())), make, use))
    return found


def devices(lines):
    found = {}
    for index, line in enumerate(lines):
        call = KIT_CALL.match(line)
        if call:
            box = KIT_BOX.match(lines[index + 1])
            assert box, f"kit call without its box check: {line}"
            device, name, w, l = call.groups()
            found[name] = (device, float(w), float(l), Rect(*(int(value) * GRID for value in box.groups())))
    return found


def paints(lines, layer):
    found = []
    for index, line in enumerate(lines):
        if line == f"paint {layer}":
            box = BOX.match(lines[index - 1])
            found.append(Rect(*(float(value) for value in box.groups())))
    return found


def covers(outer, inner):
    return outer.x0 <= inner.x0 + GRID / 2 and inner.x1 <= outer.x1 + GRID / 2 and outer.y0 <= inner.y0 + GRID / 2 and inner.y1 <= outer.y1 + GRID / 2


def overlap(first, second):
    return Rect(max(first.x0, second.x0), max(first.y0, second.y0), min(first.x1, second.x1), min(first.y1, second.y1))


def inside(rect, outline):
    return outline.x0 <= rect.x0 and rect.x1 <= outline.x1 and outline.y0 <= rect.y0 and rect.y1 <= outline.y1


def test_every_port_labelled_once_in_schematic_order(built):
    lines, cell = built
    found = labels(lines)
    assert [name for name, *_ in found] == list(SCHEMATIC_PORTS)
    for index, (name, layer, rect, make, use) in enumerate(found, start=1):
        assert make == [index], name
        assert use == [SUPPLIES.get(name, "signal")], name
        assert cell.ports[name] == (layer, rect)
    assert set(cell.ports) == set(SCHEMATIC_PORTS)


def test_vss_on_the_cell_ring(built):
    _, cell = built
    layer, rect = cell.ports["VSS"]
    assert layer == "metal1"
    assert inside(rect, cell.outline)
    assert abs(rect.x0 - cell.outline.x0) < GRID


def test_ports_on_the_bottom_edge_in_metal3(built):
    lines, cell = built
    outline = cell.outline
    metal3 = paints(lines, "metal3")
    assert set(cell.ports) - {"VSS"} == set(BOTTOM_PORTS)
    for name in BOTTOM_PORTS:
        layer, rect = cell.ports[name]
        assert layer == "metal3", name
        assert inside(rect, outline), name
        assert abs(rect.width - PORT_WIDTH) < GRID, name
        assert abs(rect.y0 - outline.y0) < GRID, f"{name} at {rect} does not touch the bottom edge of {outline}"
        assert any(covers(shape, rect) for shape in metal3), f"{name} has no metal3 under its label"


def test_bottom_ports_far_enough_apart(built):
    _, cell = built
    xs = sorted((cell.ports[name][1].cx, name) for name in BOTTOM_PORTS)
    for (x0, first), (x1, second) in zip(xs, xs[1:]):
        assert x1 - x0 >= PORT_SPACING - GRID / 2, f"{first} and {second} are {x1 - x0:.3f} um apart"


def test_out_stays_wide_to_its_port(built):
    lines, cell = built
    _, rect = cell.ports["OUT"]
    drop = max((shape for shape in paints(lines, "metal3") if covers(shape, rect)), key=lambda shape: shape.width)
    assert drop.width >= 1.0
    tracks = [shape for shape in paints(lines, "metal2") if shape.height >= 1.0 and shape.width >= 1.0]
    joined = [overlap(drop, track) for track in tracks]
    joined = [area for area in joined if area.width > 0 and area.height > 0]
    assert len(joined) == 1
    assert min(joined[0].width, joined[0].height) >= 1.0
    cuts = [cut for cut in paints(lines, "via2") if covers(joined[0], cut)]
    assert len(cuts) >= 4


def test_vdda_drops_onto_its_ring(built):
    lines, cell = built
    _, rect = cell.ports["VDDA"]
    strap = next(shape for shape in paints(lines, "metal3") if covers(shape, rect) and shape.y1 > rect.y1)
    assert [cut for cut in paints(lines, "via2") if covers(strap, cut)]
    cuts = [cut for cut in paints(lines, "via1") if covers(strap, cut)]
    assert cuts
    ring = paints(lines, "nsubdiff")
    assert all(any(covers(strip, cut) for strip in ring) for cut in cuts)


def test_close_ports_refused():
    ports = {"INP": ("metal3", Rect(0.0, 0.0, 0.4, 0.4)), "ENB": ("metal3", Rect(1.0, 0.0, 1.4, 0.4))}
    with pytest.raises(LayoutError, match="INP and ENB sit 1.00 um apart"):
        buffer.check_spacing(ports)


def test_outline_holds_every_device(built):
    lines, cell = built
    found = devices(lines)
    assert found
    for name, (*_, box) in found.items():
        assert inside(box, cell.outline), f"{name} at {box} lies outside {cell.outline}"


def test_devices_match_the_schematic(built, parts):
    lines, _ = built
    found = devices(lines)
    singles = {"MTAIL": "tail", "MCLT": "clamp", "MCLM": "clamp", "MMIRC": "mirror_cascode"}
    for name, role in singles.items():
        assert found[name][:3] == (parts[role]["device"], parts[role]["w"], parts[role]["l"])
    for array, role, count in (("input", "input", parts["input"]["units"]), ("source", "source", 1), ("cascode", "cascode", 1), ("mirror", "mirror", 1)):
        for side in "ab":
            units = [name for name in found if re.fullmatch(rf"{array}__{side}\d+", name)]
            assert len(units) == count, (array, side)
            assert {found[name][:3] for name in units} == {(parts[role]["device"], parts[role]["w"], parts[role]["l"])}
        assert any(name.startswith(f"{array}__dummy") for name in found)
    assert len(found) - sum(name.split("__")[-1].startswith("dummy") for name in found) == 14


def test_sizes_come_from_parts(parts):
    changed = copy.deepcopy(parts)
    changed["mirror"]["l"] = 6.0
    changed["tail"]["w"] = 2.0
    found = devices(drawn(changed)[0])
    assert found["mirror__a1"][2] == 6.0
    assert found["MTAIL"][1] == 2.0


@pytest.mark.parametrize(
    "role, key, value, message",
    [
        ("input", "w", 1.0, "no room for 3 buses"),
        ("cascode", "w", 2.0, "no room for 4 buses"),
        ("mirror", "w", 1.0, "no room for 3 buses"),
        ("input", "units", 3, "no common centroid"),
        ("source", "units", 2, "one device per source"),
        ("clamp", "fingers", 2, "single-finger"),
        ("input", "w", 2.2, "too short for the column"),
    ],
)
def test_refused_sizes(parts, role, key, value, message):
    changed = copy.deepcopy(parts)
    changed[role][key] = value
    with pytest.raises(LayoutError, match=message):
        drawn(changed)
