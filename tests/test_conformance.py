import shutil
import subprocess
import sys

import pytest

from characterise import conformance

ROOT = conformance.ROOT
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def copy(tmp_path):
    for folder in ("benches", "signoff", "params", "doc"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def edit(root, path, old, new):
    path = root / path
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def apply(root, name):
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("deliberate test bug:")
    result = subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_project_benches_conform():
    assert conformance.check() == []


def test_project_sizes_are_the_study_choice():
    assert conformance.size_findings() == []


# the five survivors of the fault draw and the edits of design review L4
@pytest.mark.parametrize(
    "name, expected",
    [
        ("bench_temperature_cut", "temp: the sweep spans -40 C to 27 C, not -40 C to 85 C"),
        ("bench_disable_unloaded", "disable: VREF needs one 2 pF load to VSS"),
        ("bench_off_enabled", "off: EN must be low"),
        ("bench_band_two_percent", "startup_vdd: the settling band is 2.0% of final, not 1.0%"),
        ("bench_ramp_ten_us", "startup_vdd: vdd moves from 0 V to 1.8 V in 10 us, not 1 us"),
        ("bench_temperature_step", "temp: the sweep steps 125 C, more than 1 C"),
        ("bench_disable_late_read", "disable: VREF is read 89 us after EN has fallen, not 10 us"),
        ("bench_vmin_ninety", "supply: vmin takes 90% of VREF at full supply, not 95%"),
    ],
)
def test_planted_bench_edit_fails(copy, name, expected):
    apply(copy, name)
    findings = conformance.check(copy)
    assert len(findings) == 1
    assert findings[0].startswith(expected)


def test_planted_size_slip_fails(copy):
    apply(copy, "m2_six_units")
    assert conformance.size_findings(copy) == ["params/lvref.toml: [m2] units is 6, the study chose 8"]


# cases just inside and just past each bound
@pytest.mark.parametrize(
    "path, old, new, passes",
    [
        ("benches/lvref/temp.sp", "dc temp -40 85 1", "dc temp -40 85 0.99", True),
        ("benches/lvref/temp.sp", "dc temp -40 85 1", "dc temp -40 85 1.01", False),
        ("benches/lvref/temp.sp", "dc temp -40 85 1", "dc temp -39 85 1", False),
        ("benches/lvref/temp.sp", "dc temp -40 85 1", "dc temp -40 84 1", False),
        ("benches/lvref/line.sp", "dc vdd 1.2 1.8 10m", "dc vdd 1.21 1.8 10m", False),
        ("benches/lvref/line.sp", "dc vdd 1.2 1.8 10m", "dc vdd 1.2 1.79 10m", False),
        ("benches/lvref/supply.sp", "dc vdd 0 1.8 2m", "dc vdd 0 1.79 2m", False),
        ("benches/lvref/supply.sp", "0.95 * vref_full", "0.96 * vref_full", False),
        ("benches/lvref/startup_en.sp", "let band = 0.01 * vref_dc", "let band = 0.0101 * vref_dc", False),
        ("benches/lvref/restart_en.sp", "let band = 0.01 * vref_dc", "let band = 0.0099 * vref_dc", False),
        ("benches/lvref/startup_en.sp", "pwl(0 0 1u {vdd})", "pwl(0 0 1.01u {vdd})", False),
        ("benches/lvref/restart_vdd.sp", "16u 0 17u {vdd}", "16u 0 16.99u {vdd}", False),
        ("benches/lvref/restart_vdd_long.sp", "511u 0 512u {vdd}", "511u 0 512.01u {vdd}", False),
        ("benches/lvref/restart_vdd_long.sp", "let band = 0.01 * vref_dc", "let band = 0.0101 * vref_dc", False),
        ("benches/lvref/disable.sp", "at=21u", "at=21.01u", False),
        ("benches/lvref/disable.sp", "at=21u", "at=20.99u", False),
        ("benches/lvref/startup_vdd.sp", "cload vref 0 2p", "cload vref 0 2.01p", False),
        ("benches/lvref/op.sp", "xdut vdd 0 vdd vref lvref", "xdut vdd 0 0 vref lvref", False),
        ("benches/lvref/startup_vdd.sp", "xdut vdd 0 vdd vref lvref", "xdut vdd 0 en vref lvref\nven en 0 {vdd}", False),
    ],
)
def test_bounds(copy, path, old, new, passes):
    edit(copy, path, old, new)
    assert (conformance.check(copy) == []) is passes


@pytest.mark.parametrize(
    "path, old, new, message",
    [
        ("signoff/lvref.limits.toml", "-40 C to 85 C", "over temperature", "row tc states no temperature range"),
        ("signoff/lvref.limits.toml", "VDD from 1.2 V to 1.8 V", "over supply", "row line states no supply range"),
        ("signoff/lvref.limits.toml", "to within 1% of final", "settled", "row startup_vdd states no settling band"),
        ("signoff/lvref.toml", "10 us after EN has fallen", "after EN", "row disable_vref states no read time"),
        ("signoff/lvref.limits.toml", 'kind = "analog"', "kind = ", "not valid TOML"),
        ("benches/lvref/op.sp", ".control", "control", "no .control section"),
        ("benches/lvref/op.sp", "cload vref 0 2p", "cload vref 0 two", "cannot read 'two' as a number"),
        ("benches/lvref/op.sp", "xdut vdd 0 vdd vref lvref", "xdut vdd 0 vref lvref", "not instantiated with its 4 ports"),
        ("benches/lvref/disable.sp", "pwl(0 {vdd} 10u {vdd} 11u 0)", "pwl(0 {vdd} 10u {vdd} 11u)", "pairs of time and value"),
        ("benches/lvref/temp.sp", "dc temp -40 85 1", "dc temp -40 85", "0 lines of a dc sweep of temp"),
    ],
)
def test_unreadable_input_fails(copy, path, old, new, message):
    edit(copy, path, old, new)
    with pytest.raises(conformance.ConformanceError, match=message):
        conformance.check(copy)


def test_unknown_deck_fails(copy):
    shutil.copy(CASES / "bench_unknown.sp", copy / "benches" / "lvref" / "ladder.sp")
    with pytest.raises(conformance.ConformanceError, match="ladder: no rule for this deck"):
        conformance.check(copy)


def test_missing_files_fail(copy):
    (copy / "signoff" / "lvref.limits.toml").unlink()
    with pytest.raises(conformance.ConformanceError, match="no such file"):
        conformance.check(copy)
    (copy / "doc" / "lvref_study.md").unlink()
    with pytest.raises(conformance.ConformanceError, match="no such file"):
        conformance.size_findings(copy)


def test_buffered_sizes_are_the_startup_study_run():
    assert conformance.buffered_findings() == []


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("units = 4\nfingers = 2", "units = 2\nfingers = 2", "[core.m2] units is 2, the start-up study ran 4"),
        ("l = 950.0", "l = 800.0", "[bias.resistor] l is 800.0, the start-up study ran 950.0"),
    ],
)
def test_buffered_size_slip_fails(copy, old, new, expected):
    edit(copy, "params/lvref_buffered.toml", old, new)
    assert conformance.buffered_findings(copy) == [f"params/lvref_buffered.toml: {expected}"]


def test_startup_report_without_sizes_fails(copy):
    edit(copy, "doc/lvref_startup.md", "The parameter file as this run read it:", "Sizes:")
    with pytest.raises(conformance.ConformanceError, match="no block of the sizes it ran"):
        conformance.buffered_findings(copy)


def test_study_without_sizes_fails(copy):
    edit(copy, "doc/lvref_study.md", "Chosen sizes for the parameter file:", "Sizes:")
    with pytest.raises(conformance.ConformanceError, match="no block of chosen sizes"):
        conformance.size_findings(copy)


def run(root):
    return subprocess.run([sys.executable, "-m", "characterise.conformance", str(root)], cwd=ROOT, capture_output=True, text=True)


def test_command_exit_codes(copy):
    assert run(copy).returncode == 0
    apply(copy, "bench_off_enabled")
    result = run(copy)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "bench conformance FAIL: 1 findings"
    (copy / "benches" / "lvref" / "op.sp").write_text("garbled\n")
    assert run(copy).returncode == 2
