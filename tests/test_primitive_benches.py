"""Ratio figures of the mirror, resistor and capacitor benches, run on stand-ins with known errors."""

from pathlib import Path

import pytest

from characterise import ngspice

ROOT = Path(__file__).resolve().parents[1]

# The stand-in's output copies the input current times the drawn ratio and the error.
MIRROR = """
.subckt mirror in out s b
vgate in s 0.6
fout out s vgate {{4 * (1 + error / 100)}}
.ends mirror
"""
MIRROR_WITHOUT_OUT = """
.subckt mirror in s b
vgate in s 0.6
.ends mirror
"""
RESISTORS = """
.subckt res_array pa na pb nb sub
ra pa na 100k
rb pb nb {{100k * (1 + error / 100)}}
.ends res_array
"""
RESISTORS_WITHOUT_NB = """
.subckt res_array pa na pb sub
ra pa na 100k
.ends res_array
"""

# A bottom-plate parasitic to the substrate is part of the measured half.
CAPACITORS = """
.subckt mim_array pa na pb nb sub
ca pa na 210f
cpa na sub 5f
cb pb nb {{215f * (1 + error / 100) - 5f}}
cpb nb sub 5f
.ends mim_array
"""
MIRROR_THREE = MIRROR.replace("mirror", "mirror_three").replace("{{4 *", "{{3 *")
MIRROR_THREE_WITHOUT_OUT = MIRROR_WITHOUT_OUT.replace("mirror", "mirror_three")
RESISTORS_THREE = RESISTORS.replace("res_array", "res_three")
RESISTORS_THREE_WITHOUT_NB = RESISTORS_WITHOUT_NB.replace("res_array", "res_three")
CAPACITORS_WITHOUT_NB = """
.subckt mim_array pa na pb sub
ca pa na 210f
.ends mim_array
"""

FIGURES = {
    "mirror": ["iin_ua", "iout_ua", "ratio_error_pct"],
    "mirror_three": ["iin_ua", "iout_ua", "ratio_error_pct"],
    "res_array": ["ra_kohm", "rb_kohm", "ratio_error_pct"],
    "res_three": ["ra_kohm", "rb_kohm", "ratio_error_pct"],
    "mim_array": ["ca_ff", "cb_ff", "ratio_error_pct"],
}
STAND_INS = {"mirror": MIRROR, "mirror_three": MIRROR_THREE, "res_array": RESISTORS, "res_three": RESISTORS_THREE, "mim_array": CAPACITORS}
BROKEN = {
    "mirror": MIRROR_WITHOUT_OUT,
    "mirror_three": MIRROR_THREE_WITHOUT_OUT,
    "res_array": RESISTORS_WITHOUT_NB,
    "res_three": RESISTORS_THREE_WITHOUT_NB,
    "mim_array": CAPACITORS_WITHOUT_NB,
}


def bench(deck):
    lines = (ROOT / "benches" / "primitives" / f"{deck}.sp").read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return "\n".join(lines[1:start]), lines[start + 1 : end]


def run(deck, folder, error=0.0, stand_in=None, control=None):
    circuit, deck_control = bench(deck)
    cell = (stand_in or STAND_INS[deck]).format()
    params = {"vdd": 1.8, "error": error}
    return ngspice.run(cell + circuit, control or deck_control, folder, measures=FIGURES[deck], params=params)


# errors either side of each limit, in both senses
@pytest.mark.parametrize("error", [1.01, -1.01, 0.99, -0.99])
def test_mirror_error_is_the_magnitude(error, tmp_path):
    values = run("mirror", tmp_path / "build" / "run", error)
    assert values["iin_ua"] == pytest.approx(20.0, rel=1e-9)
    assert values["iout_ua"] == pytest.approx(80.0 * (1 + error / 100), rel=1e-9)
    assert values["ratio_error_pct"] == pytest.approx(abs(error), abs=1e-6)


@pytest.mark.parametrize("error", [1.01, -1.01, 0.99, -0.99])
def test_one_to_three_mirror_error_is_the_magnitude(error, tmp_path):
    values = run("mirror_three", tmp_path / "build" / "run", error)
    assert values["iin_ua"] == pytest.approx(10.0, rel=1e-9)
    assert values["iout_ua"] == pytest.approx(30.0 * (1 + error / 100), rel=1e-9)
    assert values["ratio_error_pct"] == pytest.approx(abs(error), abs=1e-6)


@pytest.mark.parametrize("deck", ["res_array", "res_three"])
@pytest.mark.parametrize("error", [0.51, -0.51, 0.49, -0.49])
def test_resistor_error_is_the_magnitude(deck, error, tmp_path):
    values = run(deck, tmp_path / "build" / "run", error)
    assert values["ra_kohm"] == pytest.approx(100.0, rel=1e-9)
    assert values["rb_kohm"] == pytest.approx(100.0 * (1 + error / 100), rel=1e-9)
    mean = 100.0 * (1 + error / 200)
    assert values["ratio_error_pct"] == pytest.approx(abs(error) / mean * 100, abs=1e-6)


@pytest.mark.parametrize("error", [0.51, -0.51, 0.49, -0.49])
def test_capacitor_error_is_the_magnitude(error, tmp_path):
    values = run("mim_array", tmp_path / "build" / "run", error)
    assert values["ca_ff"] == pytest.approx(215.0, rel=1e-5)
    assert values["cb_ff"] == pytest.approx(215.0 * (1 + error / 100), rel=1e-5)
    mean = 215.0 * (1 + error / 200)
    assert values["ratio_error_pct"] == pytest.approx(abs(error) * 215.0 / mean, abs=1e-3)


@pytest.mark.parametrize("deck", list(FIGURES))
def test_stand_in_without_port_fails(deck, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(deck, tmp_path / "build" / "run", stand_in=BROKEN[deck])


@pytest.mark.parametrize("deck", list(FIGURES))
def test_missing_print_fails(deck, tmp_path):
    _, control = bench(deck)
    control = [line for line in control if not line.startswith("print")]
    with pytest.raises(ngspice.SimulationError, match="gave no"):
        run(deck, tmp_path / "build" / "run", control=control)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run("ladder", tmp_path / "build" / "run", stand_in=MIRROR)
