import copy
import re
from pathlib import Path

import pytest

from generators.lvref_cells import powerdown
from generators.lvref_parameters import read_buffered
from skylayout import magic
from skylayout.pair import LayoutError
from skylayout.route import GRID

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "params" / "lvref_buffered.toml"
SCHEMATIC_ORDER = ("VDD", "VSS", "EN", "ENB", "TOP", "VDDA", "X", "VREF")
SIGNALS = ("ENB", "TOP", "VDDA", "X", "VREF")
BLOCK_PORTS = ("VDD", "EN")
PORT_WIDTH = 0.4
PORT_PITCH = 1.5
TOLERANCE = 1e-6

BOX = re.compile(r"^box (\S+)um (\S+)um (\S+)um (\S+)um$")
LABEL = re.compile(r"^label (\S+) FreeSans \S+ 0 0 0 c (\S+)$")
DEVICE = re.compile(r"^magic::gencell sky130::sky130_fd_pr__(\S+) (\S+) w (\S+) l (\S+) nf 1 guard 0$")
EXPECTED = re.compile(r'^if \{\[box values\] ne "(-?\d+) (-?\d+) (-?\d+) (-?\d+)"\}')


def parts():
    return read_buffered(PARAMETERS)["powerdown"]


def drawn(changed=None):
    script = magic.Script("lvref_powerdown")
    cell = powerdown.draw(script, changed or parts())
    return script.text().splitlines(), cell


def labels(lines):
    found = []
    box = None
    for number, line in enumerate(lines):
        match = BOX.match(line)
        if match:
            box = tuple(float(value) for value in match.groups())
            continue
        match = LABEL.match(line)
        if match:
            index = re.match(r"^port make (\d+)$", lines[number + 1])
            found.append((match[1], match[2], box, int(index[1]) if index else None))
    return found


def devices(lines):
    found = []
    for number, line in enumerate(lines):
        match = DEVICE.match(line)
        if match:
            corners = EXPECTED.match(lines[number + 1])
            box = tuple(int(value) * GRID for value in corners.groups())
            found.append((match[2], match[1], float(match[3]), float(match[4]), box))
    return found


def inside(box, outline):
    x0, y0, x1, y1 = box
    return (
        x0 >= outline.x0 - TOLERANCE
        and y0 >= outline.y0 - TOLERANCE
        and x1 <= outline.x1 + TOLERANCE
        and y1 <= outline.y1 + TOLERANCE
    )


def fewer_headers():
    changed = copy.deepcopy(parts())
    changed["analog_header"]["units"] = 5
    changed["header"]["units"] = 2
    return changed


def painted(lines, layer):
    return [
        tuple(float(value) for value in BOX.match(line).groups())
        for line, following in zip(lines, lines[1:])
        if BOX.match(line) and following == f"paint {layer}"
    ]


def on_edge(box, outline):
    x0, y0, x1, y1 = box
    return any(
        abs(edge - side) < TOLERANCE
        for edge, side in ((x0, outline.x0), (y0, outline.y0), (x1, outline.x1), (y1, outline.y1))
    )


def test_every_port_labelled_once_in_schematic_order():
    lines, cell = drawn()
    found = labels(lines)
    assert sorted(name for name, *_ in found) == sorted(SCHEMATIC_ORDER)
    for name, layer, box, index in found:
        assert index == SCHEMATIC_ORDER.index(name) + 1, name
        assert cell.ports[name][0] == layer
        if name == "VSS":
            assert layer == "metal1"
        else:
            assert layer in ("metal2", "metal3"), name
            assert on_edge(box, cell.outline), f"{name} label at {box} does not reach the outline"
    assert list(cell.ports) == list(SCHEMATIC_ORDER)


@pytest.mark.parametrize("given", [None, fewer_headers()], ids=["parameters", "fewer_headers"])
def test_signal_ports_on_the_top_edge_and_block_ports_on_the_left(given):
    lines, cell = drawn(given)
    boxes = {name: box for name, _, box, _ in labels(lines)}
    for name in SIGNALS:
        layer, rect = cell.ports[name]
        assert layer == "metal3", name
        assert boxes[name] == pytest.approx((rect.x0, rect.y0, rect.x1, rect.y1)), name
        assert abs(rect.width - PORT_WIDTH) < TOLERANCE, f"{name} is {rect.width} um wide"
        assert abs(rect.y1 - cell.outline.y1) < TOLERANCE, f"{name} at {rect} does not reach the top edge"
    for name in BLOCK_PORTS:
        layer, rect = cell.ports[name]
        assert layer == "metal2", name
        assert abs(rect.x0 - cell.outline.x0) < TOLERANCE, f"{name} at {rect} does not reach the left edge"
    centres = sorted(cell.ports[name][1].cx for name in SIGNALS)
    for left, right in zip(centres, centres[1:]):
        assert right - left >= PORT_PITCH - TOLERANCE, f"ports at x {left} and {right} are closer than {PORT_PITCH} um"
    centres = sorted(cell.ports[name][1].cy for name in BLOCK_PORTS)
    assert centres[1] - centres[0] >= PORT_PITCH - TOLERANCE


@pytest.mark.parametrize("given", [None, fewer_headers()], ids=["parameters", "fewer_headers"])
def test_third_metal_at_the_top_edge_is_only_the_ports(given):
    lines, cell = drawn(given)
    ports = [cell.ports[name][1] for name in SIGNALS]
    for x0, y0, x1, y1 in painted(lines, "metal3"):
        if abs(y1 - cell.outline.y1) < TOLERANCE:
            assert any(abs(x0 - rect.x0) < TOLERANCE and abs(x1 - rect.x1) < TOLERANCE for rect in ports), (x0, y0, x1, y1)


def test_supplies_carry_their_use():
    lines, _ = drawn()
    uses = {}
    for number, line in enumerate(lines):
        match = LABEL.match(line)
        if match and lines[number + 2].startswith("port use "):
            uses[match[1]] = lines[number + 2].split()[-1]
    assert uses["VDD"] == "power"
    assert uses["VSS"] == "ground"
    assert all(uses[name] == "signal" for name in ("EN", "ENB", "TOP", "VDDA", "X", "VREF"))


def test_devices_follow_the_parts():
    given = parts()
    lines, _ = drawn()
    found = {name: (device, w, l) for name, device, w, l, _ in devices(lines)}
    roles = {"MINVP": "inverter_p", "MINVN": "inverter_n", "MPDA": "analog_pulldown", "MPD": "pulldown", "MPDX": "core_pulldown"}
    roles |= {f"MHEAD_{index + 1}": "header" for index in range(given["header"]["units"])}
    roles |= {f"MHEADA_{index + 1}": "analog_header" for index in range(given["analog_header"]["units"])}
    assert set(found) == set(roles)
    for name, role in roles.items():
        assert found[name] == (given[role]["device"], given[role]["w"], given[role]["l"]), name


def test_outline_holds_every_device_and_shape():
    lines, cell = drawn()
    boxes = devices(lines)
    assert boxes
    for name, _, _, _, box in boxes:
        assert inside(box, cell.outline), f"{name} at {box} lies outside {cell.outline}"
    for number, line in enumerate(lines[:-1]):
        match = BOX.match(line)
        if match and lines[number + 1].startswith("paint "):
            box = tuple(float(value) for value in match.groups())
            assert inside(box, cell.outline), f"{lines[number + 1]} at {box} lies outside {cell.outline}"


def test_cell_is_roughly_square():
    _, cell = drawn()
    assert 0.67 <= cell.outline.width / cell.outline.height <= 1.5


def test_header_count_follows_the_parts():
    lines, cell = drawn(fewer_headers())
    names = [name for name, *_ in devices(lines)]
    assert sorted(name for name in names if name.startswith("MHEADA_")) == [f"MHEADA_{index}" for index in range(1, 6)]
    assert sorted(name for name in names if name.startswith("MHEAD_")) == ["MHEAD_1", "MHEAD_2"]
    assert [name for name, *_ in labels(lines)].count("TOP") == 1


def test_headers_too_narrow_for_the_buses_refused():
    changed = copy.deepcopy(parts())
    changed["analog_header"]["w"] = 1.0
    with pytest.raises(LayoutError, match="no room for two buses"):
        drawn(changed)


def test_two_fingers_refused():
    changed = copy.deepcopy(parts())
    changed["pulldown"]["fingers"] = 2
    with pytest.raises(LayoutError, match="single-finger"):
        drawn(changed)


def test_inverter_taller_than_the_headers_refused():
    changed = copy.deepcopy(parts())
    changed["inverter_p"]["w"] = changed["analog_header"]["w"]
    with pytest.raises(LayoutError, match="gate bar"):
        drawn(changed)
