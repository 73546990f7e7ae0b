import copy
import re
from pathlib import Path

import pytest

from generators.lvref_cells import bias
from generators.lvref_parameters import read_buffered
from skylayout import magic
from skylayout.pair import LayoutError
from skylayout.route import GRID, Rect

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "params" / "lvref_buffered.toml"
TRANSISTORS = {
    "MREF", "MFOL", "MSNS", "MSNSP", "MTLP", "MTLN", "MCSN", "MCSP", "MKICK", "MKICKP",
    "MCLG", "MCLN", "MCLP", "MCLC", "MCLK",
}
EXPECTED_BOX = re.compile(r'ne "(-?\d+) (-?\d+) (-?\d+) (-?\d+)"')


@pytest.fixture(scope="module")
def parts():
    return read_buffered(PARAMETERS)["bias"]


def build(parts):
    script = magic.Script("lvref_bias")
    return script, bias.draw(script, parts)


def labels(script):
    """Each port label's name, layer and index, from the label line and the port make line after it."""
    found = []
    for line, following in zip(script.lines, script.lines[1:] + [""]):
        if line.startswith("label "):
            words = line.split()
            index = int(following.split()[2]) if following.startswith("port make") else None
            found.append((words[1], words[-1], index))
    return found


def generated(script):
    """Instance name, kit call and box in um of every kit device the script draws."""
    devices = []
    for line, check in zip(script.lines, script.lines[1:]):
        if line.startswith("magic::gencell"):
            corners = [int(value) * GRID for value in EXPECTED_BOX.search(check).groups()]
            devices.append((line.split()[2], line, Rect(*corners)))
    return devices


def test_every_port_labelled_once_in_order(parts):
    script, cell = build(parts)
    found = labels(script)
    assert sorted(found, key=lambda item: item[2]) == [
        ("VDDA", "metal3", 1),
        ("VSS", "metal1", 2),
        ("ENB", "metal3", 3),
        ("PBIAS", "metal3", 4),
        ("NBIAS", "metal3", 5),
        ("PCASCODE", "metal3", 6),
    ]
    assert set(cell.ports) == set(bias.PORTS)
    for name, layer, _ in found:
        assert cell.ports[name][0] == layer
    uses = [line for line in script.lines if line.startswith("port use")]
    assert uses.count("port use power") == 1 and uses.count("port use ground") == 1


def test_signal_ports_sit_on_the_bottom_edge(parts):
    _, cell = build(parts)
    outline = cell.outline
    signals = [net for net in bias.PORTS if net != "VSS"]
    for net in signals:
        layer, rect = cell.ports[net]
        assert layer == "metal3", net
        assert rect.width == pytest.approx(0.4), net
        assert rect.y0 == pytest.approx(outline.y0), net
        assert outline.x0 <= rect.x0 and rect.x1 <= outline.x1, net
    centres = sorted(cell.ports[net][1].cx for net in signals)
    assert all(right - left >= 1.5 - 1e-6 for left, right in zip(centres, centres[1:]))


def test_vdda_port_is_power_and_enb_an_input(parts):
    script, _ = build(parts)
    lines = script.lines
    vdda = next(index for index, line in enumerate(lines) if line.startswith("label VDDA "))
    enb = next(index for index, line in enumerate(lines) if line.startswith("label ENB "))
    assert "port use power" in lines[vdda + 1 : vdda + 4]
    assert "port class input" in lines[enb + 1 : enb + 4]


def test_outline_holds_every_device(parts):
    script, cell = build(parts)
    devices = generated(script)
    names = {name for name, _, _ in devices}
    assert TRANSISTORS <= names
    assert "CKICK__a1" in names
    assert any(name.startswith("RB__a") for name in names)
    outline = cell.outline
    for name, _, box in devices:
        assert outline.x0 < box.x0 and box.x1 < outline.x1 and outline.y0 < box.y0 and box.y1 < outline.y1, name


def test_resistor_segments_add_up_to_the_schematic(parts):
    script, _ = build(parts)
    lengths = [float(line.split(" l ")[1].split()[0]) for name, line, _ in generated(script) if name.startswith("RB__a")]
    assert len(lengths) > 1
    assert sum(lengths) == pytest.approx(parts["resistor"]["l"] * parts["resistor"]["segments"], abs=1e-6)
    assert len(set(lengths)) == 1


def test_sizes_come_from_parts(parts):
    changed = copy.deepcopy(parts)
    changed["reference"]["w"] = 12.0
    changed["kick_capacitor"]["w"] = 6.0
    script, _ = build(changed)
    calls = {name: line for name, line, _ in generated(script)}
    assert calls["MREF"].endswith("w 12.000 l 4.000 nf 1 guard 0")
    assert " w 6.000 l 5.000 " in calls["CKICK__a1"]


@pytest.mark.parametrize(
    "role, key, value, message",
    [
        ("follower", "l", 0.5, "gate drop"),
        ("resistor", "l", 0.3, "splits into no segments"),
        ("kick_capacitor", "w", 1.0, "too small for its via4"),
        ("resistor", "l", 950.005, "multiple of"),
        ("tail_source", "units", 2, "one single"),
    ],
)
def test_refused_sizes(parts, role, key, value, message):
    changed = copy.deepcopy(parts)
    changed[role][key] = value
    with pytest.raises(LayoutError, match=message):
        build(changed)
