from pathlib import Path

import pytest

from generators.lvref_parameters import read_reference
from skylayout.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PROJECT = ROOT / "params" / "lvref.toml"


def variant(tmp_path, name, old, new):
    text = PROJECT.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_project_file_reads():
    reference = read_reference(ROOT / "params" / "lvref.toml")
    assert reference.m1.device == "nfet_03v3_nvt"
    assert reference.m1.l <= 0.9
    assert reference.m1.total_l == pytest.approx(reference.m1.units * reference.m1.l)


def test_native_unit_at_limit_reads(tmp_path):
    text = (ROOT / "params" / "lvref.toml").read_text()
    assert "l = 0.9\n" in text
    path = tmp_path / "limit.toml"
    path.write_text(text)
    assert read_reference(path).m1.l == 0.9


def test_native_unit_past_bin_refused():
    with pytest.raises(ParameterError, match="outside the model bins"):
        read_reference(CASES / "lvref_native_091.toml")


def test_native_unit_under_bin_refused(tmp_path):
    path = variant(tmp_path, "short.toml", "l = 0.9\n", "l = 0.49\n")
    with pytest.raises(ParameterError, match="outside the model bins"):
        read_reference(path)


def test_unknown_kit_refused():
    with pytest.raises(ParameterError, match="nokit"):
        read_reference(CASES / "lvref_nokit.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        read_reference(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(ParameterError, match="not valid TOML"):
        read_reference(CASES / "lvref_garbled.toml")


def test_missing_section_fails(tmp_path):
    text = (ROOT / "params" / "lvref.toml").read_text()
    path = tmp_path / "no_header.toml"
    path.write_text(text.split("[header]")[0])
    with pytest.raises(ParameterError, match=r"\[header\] is missing"):
        read_reference(path)


def test_wrong_device_for_role_fails(tmp_path):
    path = variant(tmp_path, "swapped.toml", 'device = "nfet_03v3_nvt"', 'device = "pfet_01v8"')
    with pytest.raises(ParameterError, match=r"\[m1\] device"):
        read_reference(path)


def test_non_numeric_size_fails(tmp_path):
    path = variant(tmp_path, "text_width.toml", "w = 2.0", 'w = "wide"')
    with pytest.raises(ParameterError, match="needs numbers"):
        read_reference(path)
