import copy
from pathlib import Path

import pytest

from generators.lvref_cells import core
from generators.lvref_parameters import read_buffered
from skylayout import magic
from skylayout.devices import Instance, Unit
from skylayout.pair import LayoutError
from skylayout.route import GRID, Rect

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "params" / "lvref_buffered.toml"
SIGNALS = ("TOP", "X", "GATE")
PITCH = 1.5


@pytest.fixture(scope="module")
def parts():
    return read_buffered(PARAMETERS)["core"]


def build(parts):
    script = magic.Script(core.NAME)
    return script, core.draw(script, parts)


def labels(script):
    """Each label as (name, layer, Rect, port index)."""
    found = []
    for index, line in enumerate(script.lines):
        if not line.startswith("label "):
            continue
        words = line.split()
        x0, y0, x1, y1 = (float(value.removesuffix("um")) for value in script.lines[index - 1].split()[1:5])
        following = script.lines[index + 1]
        number = int(following.split()[2]) if following.startswith("port make ") else None
        found.append((words[1], words[-1], Rect(x0, y0, x1, y1), number))
    return found


def devices(script):
    """Each kit call as (device, name, parameters, Rect of the box that the script checks)."""
    found = []
    for index, line in enumerate(script.lines):
        if not line.startswith("magic::gencell"):
            continue
        words = line.split()
        expected = script.lines[index + 1].split('expected ')[1].rstrip('"}').split()
        x0, y0, x1, y1 = (int(value) * GRID for value in expected)
        found.append((words[1].removeprefix("sky130::sky130_fd_pr__"), words[2], " ".join(words[3:]), Rect(x0, y0, x1, y1)))
    return found


def cuts(script):
    """Centre of every via that the script paints, by layer."""
    found = {}
    for index, line in enumerate(script.lines):
        words = line.split()
        if words[:1] != ["paint"] or not words[1].startswith("via"):
            continue
        x0, y0, x1, y1 = (float(value.removesuffix("um")) for value in script.lines[index - 1].split()[1:5])
        found.setdefault(words[1], []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return found


def inside(inner, outer):
    tolerance = 1e-6
    return (
        outer.x0 - tolerance <= inner.x0
        and inner.x1 <= outer.x1 + tolerance
        and outer.y0 - tolerance <= inner.y0
        and inner.y1 <= outer.y1 + tolerance
    )


def test_every_port_labelled_once_in_order(parts):
    script, cell = build(parts)
    found = labels(script)
    assert sorted(name for name, *_ in found) == sorted(core.PORTS)
    for index, name in enumerate(core.PORTS, start=1):
        (label,) = [entry for entry in found if entry[0] == name]
        assert label[3] == index
        layer, rect = cell.ports[name]
        assert label[1] == layer
        assert label[2] == pytest.approx(rect)
    assert script.lines[script.lines.index("port make 4") + 1] == "port use ground"


def test_signal_ports_reach_the_outline(parts):
    _, cell = build(parts)
    outline = cell.outline
    assert cell.name == "lvref_core"
    for name in SIGNALS:
        layer, rect = cell.ports[name]
        assert layer == "metal3", name
        assert rect.width == pytest.approx(0.4), name
        assert inside(rect, outline), name
    layer, rect = cell.ports["VSS"]
    assert layer == "metal1"
    assert rect.x0 == pytest.approx(outline.x0)


def test_signal_ports_on_the_top_edge_apart(parts):
    _, cell = build(parts)
    for name in SIGNALS:
        _, rect = cell.ports[name]
        assert rect.y1 == pytest.approx(cell.outline.y1), name
    places = sorted(cell.ports[name][1].cx for name in SIGNALS)
    for first, second in zip(places, places[1:]):
        assert second - first >= PITCH - 1e-6


def test_outline_holds_every_device(parts):
    script, cell = build(parts)
    drawn = devices(script)
    for device, name, _, box in drawn:
        assert inside(box, cell.outline), name
    names = [name for _, name, _, _ in drawn]
    assert len(names) == len(set(names))
    transistors = [parameters for device, _, parameters, _ in drawn if device.startswith("nfet")]
    assert transistors and all(parameters.endswith(" guard 0") for parameters in transistors)


def test_devices_from_the_parts(parts):
    script, _ = build(parts)
    drawn = devices(script)
    active = {name: (device, parameters) for device, name, parameters, _ in drawn if "dummy" not in name}
    stack = [name for name in active if name.startswith("core__a")]
    sinks = [name for name in active if name.startswith("core__b")]
    assert len(stack) == parts["m1"]["units"]
    assert len(sinks) == parts["m2"]["units"]
    m1, m2, cx = parts["m1"], parts["m2"], parts["capacitor"]
    assert {active[name] for name in stack} == {(m1["device"], f"w {m1['w']:.3f} l {m1['l']:.3f} nf 1 guard 0")}
    finger = m2["w"] / m2["fingers"]
    assert {active[name] for name in sinks} == {(m2["device"], f"w {finger:.3f} l {m2['l']:.3f} nf {m2['fingers']} guard 0")}
    assert active["cx__a1"] == (cx["device"], f"w {cx['w']:.3f} l {cx['l']:.3f} nx 1 ny 1 dummy 0 square 0")
    dummies = [name for _, name, _, _ in drawn if "__dummy" in name]
    assert len([name for name in dummies if name.startswith("cx__")]) == 8
    assert len([name for name in dummies if name.startswith("core__")]) == 2 * 7 + 2 * 2


@pytest.mark.parametrize("side", ["core__a", "core__b"])
def test_units_of_a_side_hold_alike_vias(parts, side):
    script, _ = build(parts)
    boxes = {name: box for _, name, _, box in devices(script) if name.startswith(side) and "dummy" not in name}
    held = {
        name: {layer: sum(box.x0 < x < box.x1 and box.y0 < y < box.y1 for x, y in centres) for layer, centres in cuts(script).items()}
        for name, box in boxes.items()
    }
    assert len(boxes) > 1
    assert all(counts == next(iter(held.values())) for counts in held.values()), held


def test_array_and_capacitor_rings_apart(parts):
    script, _ = build(parts)
    drawn = devices(script)
    array = [box for _, name, _, box in drawn if name.startswith("core__")]
    capacitors = [box for _, name, _, box in drawn if name.startswith("cx__")]
    assert max(box.x1 for box in capacitors) < min(box.x0 for box in array)


@pytest.mark.parametrize(
    "role, changes, message",
    [
        ("m2", {"units": 6}, "even number split around M1"),
        ("m1", {"units": 5}, "even number"),
        ("m2", {"w": 4.0}, "no room for buses"),
        ("m1", {"fingers": 2, "w": 2.4}, "single-finger"),
        ("m2", {"w": 17.855}, "off the"),
        ("capacitor", {"w": 1.0}, "too small"),
    ],
)
def test_refused_sizes(parts, role, changes, message):
    changed = copy.deepcopy(parts)
    changed[role].update(changes)
    with pytest.raises(LayoutError, match=message):
        build(changed)


def test_two_finger_unit_as_the_kit_draws_it():
    unit = Unit("nfet_01v8_lvt", 17.85, 4.0, 2)
    assert (unit.width, unit.height, unit.drawn) == pytest.approx((8.87, 9.81, 8.93))
    instance = Instance("m", unit, 0.0, 0.0)
    assert [strip.x0 for strip in (instance.left, instance.middle, instance.right)] == pytest.approx([0.03, 4.32, 8.61])
    assert instance.middle.y0 == pytest.approx(0.44) and instance.middle.y1 == pytest.approx(9.37)
    assert [pad.x0 for pad in instance.pads(instance.top_y)] == pytest.approx([0.31, 4.6])
    assert instance.top == Rect(pytest.approx(0.31), pytest.approx(9.53), pytest.approx(8.56), pytest.approx(9.76))
    assert Unit("nfet_01v8_lvt", 2.0, 1.0) == Unit("nfet_01v8_lvt", 2.0, 1.0, 1)
