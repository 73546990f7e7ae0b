from pathlib import Path

import pytest

from skylayout import magic
from skylayout.capacitor import CHANNEL, NETS, capacitor, capacitor_array
from skylayout.pair import LayoutError, centroid
from skylayout.params import read_primitives
from skylayout.route import Rect

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = ROOT / "params" / "primitives.toml"
CAPM_TO_METAL3 = 1.34
METAL5_SPACE = 1.6


def build(units=4, rows=2, w=5.0, l=5.0):
    script = magic.Script("case")
    return script, capacitor_array(script, "mim", w, l, units, rows=rows)


def painted(script):
    """Rectangles painted by the script, as (layer, Rect)."""
    shapes = []
    for line, following in zip(script.lines, script.lines[1:]):
        if line.startswith("box ") and following.startswith("paint "):
            x0, y0, x1, y1 = (float(value.removesuffix("um")) for value in line.split()[1:5])
            shapes.append((following.split()[1], Rect(x0, y0, x1, y1)))
    return shapes


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def inside(inner, outer):
    return outer.x0 <= inner.x0 and inner.x1 <= outer.x1 and outer.y0 <= inner.y0 and inner.y1 <= outer.y1


def gap(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def mirrored(rect, axis):
    return Rect(rect.x0, round(2 * axis - rect.y1, 3), rect.x1, round(2 * axis - rect.y0, 3))


def key(layer, rect):
    return (layer, *(round(value, 3) for value in (rect.x0, rect.y0, rect.x1, rect.y1)))


def test_units_drawn_by_the_kit_and_checked():
    script, drawn = build()
    calls = [index for index, line in enumerate(script.lines) if line.startswith("magic::gencell")]
    assert len(calls) == 24
    for index in calls:
        line = script.lines[index]
        assert line.split()[1] == "sky130::sky130_fd_pr__cap_mim_m3_1"
        assert line.endswith("w 5.000 l 5.000 nx 1 ny 1 dummy 0 square 0")
        assert "guard" not in line
        assert script.lines[index + 1].startswith("if {[box values] ne")
    names = sorted(script.lines[index].split()[2] for index in calls)
    assert names == sorted(
        [f"mim__a{n}" for n in range(1, 5)] + [f"mim__b{n}" for n in range(1, 5)] + [f"mim__dummy{n}" for n in range(1, 17)]
    )


def test_centroid_rows_with_a_dummy_ring():
    _, drawn = build()
    array = drawn.array
    assert len(array.rows) == 4
    assert all(member.dummy for member in array.rows[0] + array.rows[-1])
    assert all(row[0].dummy and row[-1].dummy for row in array.rows)
    letters = ["".join(member.side.upper() for member in row) for row in array.active_rows]
    assert letters == ["ABBA", "BAAB"]
    assert centroid(array.side("a")) == pytest.approx(centroid(array.side("b")))
    sizes = {(round(member.instance.box.width, 3), round(member.instance.box.height, 3)) for member in array.members}
    assert sizes == {(6.86, 5.4)}


@pytest.mark.parametrize("units, rows", [(4, 2), (2, 2), (8, 4)])
def test_halves_are_mirror_images(units, rows):
    _, drawn = build(units, rows)
    active = drawn.array.active_rows
    middle = (active[len(active) // 2 - 1][0].instance.box.y1 + active[len(active) // 2][0].instance.box.y0) / 2
    trunks = {net: drawn.wires[net][-1][1] for net in NETS}
    for first, second in (("PA", "PB"), ("NA", "NB")):
        wires = {
            net: sorted(key(layer, mirrored(rect, middle) if net == first else rect) for layer, rect in drawn.wires[net][:-1])
            for net in (first, second)
        }
        assert wires[first] == wires[second]
        assert trunks[first].height == pytest.approx(trunks[second].height)
        assert trunks[first].width == pytest.approx(trunks[second].width)
        vias = {
            net: sorted((layer, x, round(2 * middle - y, 3) if net == first else y) for layer, x, y in drawn.vias[net] if x < trunks[first].x0)
            for net in (first, second)
        }
        assert vias[first] == vias[second]


def test_every_unit_wired_alike():
    _, drawn = build()
    units = [member.instance for row in drawn.array.active_rows for member in row]
    stubs = [rect for net in ("NA", "NB") for layer, rect in drawn.wires[net] if layer == "metal4" and rect.width < 1]
    assert len(stubs) == len(units)
    assert {(round(rect.width, 3), round(rect.height, 3)) for rect in stubs} == {(0.48, 2.96)}
    for unit in units:
        held = [rect for rect in stubs if overlaps(rect, unit.strip)]
        assert len(held) == 1
        tops = [via for net in ("PA", "PB") for via in drawn.vias[net] if unit.top.x0 < via[1] < unit.top.x1 and unit.top.y0 < via[2] < unit.top.y1]
        assert len(tops) == 1
        bottoms = [via for net in ("NA", "NB") for via in drawn.vias[net] if held[0].x0 < via[1] < held[0].x1 and held[0].y0 <= via[2] <= held[0].y1]
        assert len(bottoms) == 1


def test_dummies_tied_to_the_ring():
    script, drawn = build()
    shapes = painted(script)
    ring = drawn.ring
    sides = [ring.bottom, ring.top, ring.left, ring.right]
    via2s = [rect for layer, rect in shapes if layer == "via2"]
    via1s = [rect for layer, rect in shapes if layer == "via1"]
    for unit in drawn.array.dummies:
        bridges = [rect for layer, rect in shapes if layer == "metal4" and overlaps(rect, unit.top) and overlaps(rect, unit.strip)]
        assert bridges, unit.name
        tabs = [rect for layer, rect in shapes if layer == "metal3" and overlaps(rect, unit.box)]
        assert len(tabs) == 1, unit.name
        landed = [via for via in via2s if inside(via, tabs[0]) and any(inside(via, side) for side in sides)]
        assert len(landed) == 1, unit.name
        assert any(inside(via, landed[0].grow(0.05)) for via in via1s)
    assert len(via2s) == len(drawn.array.dummies) == 16


def test_ports_and_ring():
    script, drawn = build()
    assert list(drawn.ports) == ["PA", "NA", "PB", "NB", "SUB"]
    assert drawn.ports["SUB"] == drawn.ring.label.snapped()
    made = sorted(line for line in script.lines if line.startswith("port make"))
    assert made == [f"port make {index}" for index in range(1, 6)]
    assert script.lines[script.lines.index("port make 5") + 1] == "port use ground"
    outline = drawn.array.outline
    for net in NETS:
        assert drawn.ports[net].x0 > outline.x1
        assert inside(drawn.ports[net], drawn.ring.inner)
    for member in drawn.array.members:
        assert inside(member.instance.box, drawn.ring.inner)
    for net in NETS:
        for _, rect in drawn.wires[net]:
            assert inside(rect, drawn.ring.inner)


def test_bottom_buses_keep_clear_of_every_capacitor():
    _, drawn = build()
    plates = [member.instance.capm for member in drawn.array.members]
    buses = [rect for net in ("NA", "NB") for layer, rect in drawn.wires[net] if layer == "metal3"]
    assert min(gap(bus, plate) for bus in buses for plate in plates) >= CAPM_TO_METAL3
    top = [rect for net in ("PA", "PB") for layer, rect in drawn.wires[net] if layer == "metal5"]
    spaces = [gap(first, second) for index, first in enumerate(top) for second in top[index + 1:]]
    assert min(spaces) >= METAL5_SPACE - 1e-9
    assert CHANNEL == pytest.approx(3.6)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"units": 3, "rows": 2}, "share evenly"),
        ({"units": 4, "rows": 1}, "share evenly"),
        ({"units": 6, "rows": 3}, "even row count"),
        ({"units": 0, "rows": 2}, "at least one unit"),
        ({"l": 3.0}, "too short"),
        ({"w": 0.0}, "positive"),
    ],
)
def test_impossible_arrays_refused(arguments, message):
    with pytest.raises(LayoutError, match=message):
        build(**arguments)


def test_project_instance_builds():
    instance = read_primitives(PRIMITIVES)["mim_array"]
    assert (instance.w, instance.l, instance.units, instance.rows) == (5.0, 5.0, 4, 2)
    drawn = capacitor_array(magic.Script(instance.name), "mim", instance.w, instance.l, instance.units, rows=instance.rows)
    assert drawn.ring.outer.width == pytest.approx(58.70)
    assert drawn.ring.outer.height == pytest.approx(33.14)


def single(w=5.0, l=5.0, **options):
    script = magic.Script("case")
    return script, capacitor(script, "kick", w, l, **options)


def test_single_drawn_by_the_kit_inside_eight_dummies():
    script, drawn = single()
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    assert len(calls) == 9
    assert all(line.endswith("w 5.000 l 5.000 nx 1 ny 1 dummy 0 square 0") and "guard" not in line for line in calls)
    assert sorted(line.split()[2] for line in calls) == sorted(["kick__a1"] + [f"kick__dummy{n}" for n in range(1, 9)])
    array = drawn.array
    assert [len(row) for row in array.rows] == [3, 3, 3]
    assert drawn.unit is array.rows[1][1].instance
    for member in array.members:
        assert inside(member.instance.box, drawn.ring.inner)


def test_single_plates_reach_their_trunks():
    script, drawn = single()
    shapes = painted(script)
    unit = drawn.unit
    via4s = [rect for layer, rect in shapes if layer == "via4"]
    assert len([via for via in via4s if inside(via, unit.top)]) == 1
    stubs = [rect for layer, rect in drawn.wires["N"] if layer == "metal4" and overlaps(rect, unit.strip)]
    assert len(stubs) == 1
    for net in ("P", "N"):
        trunk = drawn.wires[net][-1][1]
        assert inside(drawn.ports[net], trunk)
        assert trunk.x0 > drawn.array.outline.x1
        assert trunk.y0 == pytest.approx(drawn.array.outline.y0) and trunk.y1 == pytest.approx(drawn.array.outline.y1)
        for _, rect in drawn.wires[net]:
            assert inside(rect, drawn.ring.inner)
    plates = [member.instance.capm for member in drawn.array.members]
    buses = [rect for layer, rect in drawn.wires["N"] if layer == "metal3"]
    assert min(gap(bus, plate) for bus in buses for plate in plates if plate != unit.capm) >= CAPM_TO_METAL3


def test_single_dummies_tied_to_the_ring():
    script, drawn = single()
    shapes = painted(script)
    sides = [drawn.ring.bottom, drawn.ring.top, drawn.ring.left, drawn.ring.right]
    via2s = [rect for layer, rect in shapes if layer == "via2"]
    assert len(via2s) == 8
    for unit in drawn.array.dummies:
        assert any(layer == "metal4" and overlaps(rect, unit.top) and overlaps(rect, unit.strip) for layer, rect in shapes)
        tabs = [rect for layer, rect in shapes if layer == "metal3" and overlaps(rect, unit.box)]
        assert len(tabs) == 1, unit.name
        assert any(inside(via, tabs[0]) and any(inside(via, side) for side in sides) for via in via2s), unit.name


def test_single_labels_only_when_asked():
    script, drawn = single(body="VSS")
    assert not [line for line in script.lines if line.startswith(("label", "port make"))]
    assert list(drawn.ports) == ["P", "N", "VSS"]
    assert drawn.ports["VSS"] == drawn.ring.label.snapped()
    script, drawn = single(label=True)
    made = [line for line in script.lines if line.startswith("port make")]
    assert sorted(made) == ["port make 1", "port make 2", "port make 3"]
    labels = [line.split()[1] for line in script.lines if line.startswith("label ")]
    assert sorted(labels) == ["N", "P", "SUB"]


@pytest.mark.parametrize("w, l, message", [(0.0, 5.0, "positive"), (5.0, -1.0, "positive"), (5.0, 1.0, "too small"), (1.0, 5.0, "too small")])
def test_single_impossible_sizes_refused(w, l, message):
    with pytest.raises(LayoutError, match=message):
        single(w, l)
