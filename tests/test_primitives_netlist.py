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
