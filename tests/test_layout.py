import subprocess
import sys
import tomllib
from pathlib import Path

from characterise.startup import parameter_text

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "generators" / "lvref_layout.py"
PARAMETERS = ROOT / "params" / "lvref_buffered.toml"


def generate(parameters, gds):
    return subprocess.run(
        [sys.executable, str(GENERATOR), str(parameters), str(gds)], cwd=ROOT, capture_output=True, text=True
    )


def test_garbled_parameters_refused(tmp_path):
    gds = tmp_path / "lvref.gds"
    result = generate(ROOT / "tests" / "cases" / "lvref_buffered_garbled.toml", gds)
    assert result.returncode == 1
    assert "not valid TOML" in result.stderr
    assert not gds.exists()


def test_odd_m1_units_refused(tmp_path):
    data = tomllib.loads(PARAMETERS.read_text())
    data["core"]["m1"]["units"] = 5
    parameters = tmp_path / "odd.toml"
    parameters.write_text(parameter_text(data))
    gds = tmp_path / "lvref.gds"
    result = generate(parameters, gds)
    assert result.returncode == 1
    assert "even number" in result.stderr
    assert not gds.exists()


def test_missing_parameters_refused(tmp_path):
    gds = tmp_path / "lvref.gds"
    result = generate(tmp_path / "absent.toml", gds)
    assert result.returncode == 1
    assert "no such parameter file" in result.stderr
    assert not gds.exists()
