"""The netlist generator's two forms of the reference."""

import subprocess

from characterise import study


def gates(path):
    lines = path.read_text().splitlines()
    return {
        lines[index].split()[0]: lines[index + 1].split()[2]
        for index, line in enumerate(lines)
        if line.startswith("xM1_")
    }


def test_forms_differ_only_in_the_m1_gates(tmp_path):
    outputs = {}
    for form in study.FORMS:
        outputs[form] = tmp_path / f"{form}.spice"
        command = [study.HDL21_PYTHON, str(study.GENERATOR), str(study.ROOT / "params" / "lvref.toml"), str(outputs[form]), "--form", form]
        subprocess.run(command, check=True, capture_output=True)
    assert set(gates(outputs["low_voltage"]).values()) == {"VSS"}
    assert set(gates(outputs["conventional"]).values()) == {"VREF"}
    assert len(gates(outputs["conventional"])) == 4


def test_unknown_form_is_refused(tmp_path):
    command = [study.HDL21_PYTHON, str(study.GENERATOR), str(study.ROOT / "params" / "lvref.toml"), str(tmp_path / "x.spice"), "--form", "nokit"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
    assert not (tmp_path / "x.spice").exists()
