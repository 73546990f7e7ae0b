"""Minimum supply figures of the lvref supply bench, run on stand-ins with a known VREF against VDD."""

from pathlib import Path

import pytest

from characterise import ngspice

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["vmin", "vmin_band", "vref_peak"]
STEP = 2e-3

# VREF as breakpoints of VDD. Those ending at 0.2 V have a 5% band of 0.19 V to 0.21 V.
SHAPES = {
    "monotonic": "0,0, 0.7,0.2, 1.8,0.2",
    "overshoot": "0,0, 0.4,0.5, 0.6,0.5, 0.9,0.2, 1.8,0.2",
    "sag": "0,0, 0.3,0.2, 0.5,0.2, 0.6,0.1, 0.8,0.2, 1.8,0.2",
    "entry_past_limit": "0,0, 0.92,0.1, 1.02,0.2, 1.8,0.2",
    "drop_at_top": "0,0, 0.5,0.2, 1.799,0.2, 1.8,0.1",
    "rise_at_top": "0,0, 0.5,0.2, 1.799,0.2, 1.8,0.3",
    "flat": "0,0.2, 1.8,0.2",
}

STAND_INS = {
    "lvref": """
.subckt lvref vdd vss en vref
bref vref vss v = pwl(v(vdd, vss), {shape})
.ends lvref
""",
    "without_vref_port": """
.subckt lvref vdd vss en
bref out vss v = pwl(v(vdd, vss), {shape})
.ends lvref
""",
}


def bench():
    lines = (ROOT / "benches" / "lvref" / "supply.sp").read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return "\n".join(lines[1:start]), lines[start + 1 : end]


def run(shape, folder, measures=FIGURES, stand_in="lvref", control=None):
    circuit, deck_control = bench()
    cell = STAND_INS[stand_in].format(shape=SHAPES[shape])
    return ngspice.run(cell + circuit, control or deck_control, folder, measures=measures, params={"vdd": 1.8})


def test_monotonic_figures_agree(tmp_path):
    values = run("monotonic", tmp_path / "build" / "run")
    assert values["vmin"] == pytest.approx(0.665, abs=STEP)
    assert values["vmin_band"] == pytest.approx(0.665, abs=STEP)
    assert values["vmin_band"] == pytest.approx(values["vmin"], abs=STEP)
    assert values["vref_peak"] == pytest.approx(0.2, abs=1e-6)


# excursions above and below the band
@pytest.mark.parametrize(
    "shape, vmin, vmin_band, peak",
    [("overshoot", 0.152, 0.89, 0.5), ("sag", 0.285, 0.78, 0.2)],
)
def test_excursion_holds_vmin_band_back(shape, vmin, vmin_band, peak, tmp_path):
    values = run(shape, tmp_path / "build" / "run")
    assert values["vmin"] == pytest.approx(vmin, abs=STEP)
    assert values["vmin_band"] == pytest.approx(vmin_band, abs=STEP)
    assert values["vmin_band"] - values["vmin"] >= 0.2
    assert values["vref_peak"] == pytest.approx(peak, abs=1e-6)


def test_entry_just_past_limit(tmp_path):
    values = run("entry_past_limit", tmp_path / "build" / "run")
    assert values["vmin_band"] > 1.0
    assert values["vmin_band"] == pytest.approx(1.01, abs=STEP)


# VREF above and below the band one step below 1.8 V
@pytest.mark.parametrize("shape", ["drop_at_top", "rise_at_top"])
def test_outside_at_top_gives_no_vmin_band(shape, tmp_path):
    folder = tmp_path / "build" / "run"
    with pytest.raises(ngspice.SimulationError, match="gave no vmin_band"):
        run(shape, folder)
    assert "VREF is outside the 5% band at the top of the sweep" in (folder / "run.log").read_text()

    values = run(shape, folder, measures=["vmin", "vref_peak"])
    assert "vmin_band" not in values


# A flat VREF also fails the first-crossing measure, which voids the run on its own.
def test_flat_vref_gives_no_vmin_band(tmp_path):
    folder = tmp_path / "build" / "run"
    with pytest.raises(ngspice.SimulationError):
        run("flat", folder)
    log = (folder / "run.log").read_text()
    assert "VREF is in the 5% band over the whole sweep" in log
    assert "vmin_band =" not in log


def test_missing_print_fails(tmp_path):
    _, control = bench()
    kept = [line for line in control if line.strip() != "print vmin_band"]
    assert len(kept) == len(control) - 1
    with pytest.raises(ngspice.SimulationError, match="gave no vmin_band"):
        run("monotonic", tmp_path / "build" / "run", control=kept)


def test_stand_in_without_vref_port_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run("monotonic", tmp_path / "build" / "run", stand_in="without_vref_port")
