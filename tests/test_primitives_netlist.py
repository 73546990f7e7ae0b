"""Schematic netlists of the matched-pair test instances."""

import subprocess

import pytest

from characterise import study
from skylayout.params import read_primitives

PARAMETERS = study.ROOT / "params" / "primitives.toml"
GENERATOR = study.ROOT / "generators" / "primitives_netlist.py"
CASES = study.ROOT / "tests" / "cases"
INSTANCES = ["pair_interdigitated", "pair_centroid"]


def generate(params, name, output):
    command = [study.HDL21_PYTHON, str(GENERATOR), str(params), name, str(output)]
    return subprocess.run(command, capture_output=True, text=True)


def subcircuits(path):
    """Each subcircuit's ports and devices, from the netlister's one-field-per-line form."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    cells = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            devices = []
            cells[words[1]] = {"ports": lines[index + 1].lstrip("+").split(), "devices": devices}
        elif words[0].startswith("x"):
            nodes = lines[index + 1].lstrip("+").split()
            model = lines[index + 2].lstrip("+").strip()
            params = dict(field.split("=", 1) for field in lines[index + 3].lstrip("+").split() if "=" in field)
            devices.append({"nodes": nodes, "model": model, "params": {key: value.strip("'") for key, value in params.items()}})
    return cells


@pytest.mark.parametrize("name", INSTANCES)
def test_instance_netlist(name, tmp_path):
    instance = read_primitives(PARAMETERS)[name]
    output = tmp_path / f"{name}.spice"
    result = generate(PARAMETERS, name, output)
    assert result.returncode == 0, result.stderr

    cells = subcircuits(output)
    assert list(cells) == [name]
    assert cells[name]["ports"] == ["DA", "DB", "GA", "GB", "S", "B"]

    # every unit drawn, none multiplied
    devices = cells[name]["devices"]
    assert len(devices) == 2 * instance.units
    for device in devices:
        assert device["model"] == f"sky130_fd_pr__{instance.device.device}"
        assert float(device["params"]["w"]) == instance.device.w
        assert float(device["params"]["l"]) == instance.device.l
        assert device["params"]["m"] == "1"
        assert device["params"]["mult"] == "1"

    # side connections
    nodes = [device["nodes"] for device in devices]
    assert nodes.count(["DA", "GA", "S", "B"]) == instance.units
    assert nodes.count(["DB", "GB", "S", "B"]) == instance.units


def test_unknown_instance_is_refused(tmp_path):
    output = tmp_path / "out.spice"
    result = generate(PARAMETERS, "pair_absent", output)
    assert result.returncode == 1
    assert "no test instance 'pair_absent'" in result.stderr
    assert not output.exists()


def test_garbled_file_is_refused(tmp_path):
    output = tmp_path / "out.spice"
    result = generate(CASES / "lvref_garbled.toml", INSTANCES[0], output)
    assert result.returncode == 1
    assert "not valid TOML" in result.stderr
    assert not output.exists()


def test_missing_file_is_refused(tmp_path):
    output = tmp_path / "out.spice"
    result = generate(tmp_path / "absent.toml", INSTANCES[0], output)
    assert result.returncode == 1
    assert "no such parameter file" in result.stderr
    assert not output.exists()


def test_mirror_netlist(tmp_path):
    instance = read_primitives(PARAMETERS)["mirror"]
    output = tmp_path / "mirror.spice"
    result = generate(PARAMETERS, "mirror", output)
    assert result.returncode == 0, result.stderr

    cell = subcircuits(output)["mirror"]
    assert cell["ports"] == ["IN", "OUT", "S", "B"]
    nodes = [device["nodes"] for device in cell["devices"]]
    assert nodes.count(["IN", "IN", "S", "B"]) == instance.units
    assert nodes.count(["OUT", "IN", "S", "B"]) == instance.units * instance.ratio
    assert len(nodes) == instance.units * (1 + instance.ratio)


def test_resistor_netlist_chains_each_half(tmp_path):
    instance = read_primitives(PARAMETERS)["res_array"]
    output = tmp_path / "res_array.spice"
    result = generate(PARAMETERS, "res_array", output)
    assert result.returncode == 0, result.stderr

    cell = subcircuits(output)["res_array"]
    assert cell["ports"] == ["PA", "NA", "PB", "NB", "SUB"]
    assert all(device["model"] == "sky130_fd_pr__res_xhigh_po_0p35" for device in cell["devices"])
    assert all(float(device["params"]["l"]) == instance.l for device in cell["devices"])
    ends = sorted(tuple(device["nodes"]) for device in cell["devices"])
    expected = []
    for side in "AB":
        nodes = [f"P{side}"] + [f"{side}{index}" for index in range(1, instance.units)] + [f"N{side}"]
        expected += [(first, second, "SUB") for first, second in zip(nodes, nodes[1:])]
    assert ends == sorted(expected)


def test_capacitor_netlist(tmp_path):
    instance = read_primitives(PARAMETERS)["mim_array"]
    output = tmp_path / "mim_array.spice"
    result = generate(PARAMETERS, "mim_array", output)
    assert result.returncode == 0, result.stderr

    cell = subcircuits(output)["mim_array"]
    assert cell["ports"] == ["PA", "NA", "PB", "NB", "SUB"]
    nodes = [device["nodes"] for device in cell["devices"]]
    assert nodes.count(["PA", "NA"]) == instance.units
    assert nodes.count(["PB", "NB"]) == instance.units
    assert all(device["model"] == "sky130_fd_pr__cap_mim_m3_1" for device in cell["devices"])
    assert all(float(device["params"]["w"]) == instance.w for device in cell["devices"])
