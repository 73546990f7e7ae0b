import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "generators" / "lvref_layout.py"


def generate(parameters, gds):
    return subprocess.run(
        [sys.executable, str(GENERATOR), str(parameters), str(gds)], cwd=ROOT, capture_output=True, text=True
    )


def test_garbled_parameters_refused(tmp_path):
    gds = tmp_path / "lvref.gds"
    result = generate(ROOT / "tests" / "cases" / "lvref_garbled.toml", gds)
    assert result.returncode == 1
    assert "not valid TOML" in result.stderr
    assert not gds.exists()


def test_odd_m2_units_refused(tmp_path):
    data = tomllib.loads((ROOT / "params" / "lvref.toml").read_text())
    data["m2"]["units"] = 7
    lines = [f'kit = "{data.pop("kit")}"']
    for role, table in data.items():
        lines.append(f"[{role}]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in table.items()]
    parameters = tmp_path / "odd.toml"
    parameters.write_text("\n".join(lines) + "\n")
    gds = tmp_path / "lvref.gds"
    result = generate(parameters, gds)
    assert result.returncode == 1
    assert "even number" in result.stderr
    assert not gds.exists()
