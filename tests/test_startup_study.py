"""Start-up study of the buffered gate: its readers, hand figures and one run of the generated netlist."""

import math
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from characterise import loop, ngspice, startup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMETERS = ROOT / "params" / "lvref_buffered.toml"


def generate(params, output):
    return subprocess.run([startup.HDL21_PYTHON, str(startup.GENERATOR), str(params), str(output)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def netlist():
    output = ROOT / "build" / "tests" / "buffered" / "lvref_buffered.spice"
    result = generate(PARAMETERS, output)
    assert result.returncode == 0, result.stderr
    return output


def test_bench_points_instance_at_cell():
    circuit, control = startup.bench("op")
    assert "xdut vdd 0 vdd vref lvref_buffered" in circuit.splitlines()
    assert "set num_threads=1" not in control
    assert control[0] == "op"


def test_bench_missing_file_fails():
    with pytest.raises(startup.StartupError, match="cannot read"):
        startup.bench("absent")


def test_bench_without_control_fails():
    with pytest.raises(startup.StartupError, match="no .control"):
        startup.bench("bench_without_control", folder=CASES)


def test_bench_with_two_instances_fails():
    with pytest.raises(startup.StartupError, match="one xdut line"):
        startup.bench("bench_two_instances", folder=CASES)


def test_stack_of_one_is_its_source_conductance():
    assert startup.stack_conductance([(2e-9, 0.5e-9, 0.1e-9)]) == pytest.approx(2.6e-9)


def test_stack_of_two_by_hand():
    # bottom: i = vd - 2 vs, top: i = -2 vd, so vs = -3 i / 4 and the conductance is 4/3
    assert startup.stack_conductance([(1, 0, 1), (1, 0, 1)]) == pytest.approx(4 / 3)


def test_stack_order_matters_both_ways():
    strong, weak = (2.0, 0.0, 0.1), (0.5, 0.0, 1.0)
    # by hand from the top: v1 = -1 / (gds + gm) of the top unit, then v = (gds v1 - 1) / (gds + gm) of the bottom
    assert startup.stack_conductance([strong, weak]) == pytest.approx(1 / ((1.0 / 2.1 + 1) / 1.5))
    assert startup.stack_conductance([weak, strong]) == pytest.approx(1 / ((0.1 / 1.5 + 1) / 2.1))


@pytest.mark.parametrize("units", [[], [(1, 2)], [(1, -1, 1)], [(math.nan, 0, 1)], [(0, 0, 0)]])
def test_garbled_stack_fails(units):
    with pytest.raises(startup.StartupError):
        startup.stack_conductance(units)


def test_resistor_card_is_read():
    offset, slope, tc2, tnom = startup.resistor_coefficients()
    assert offset < 0 and slope > 0 and tc2 > 0 and tnom == 25


def test_resistor_factor_sense():
    coefficients = startup.resistor_coefficients()
    assert startup.resistor_factor(25, 2000, coefficients) == pytest.approx(1)
    assert startup.resistor_factor(85, 1700, coefficients) < 1 < startup.resistor_factor(-40, 2300, coefficients)

    # about -2.5e-3 per kelvin at 2 kOhm/sq, as the plan reads the card
    slope = (startup.resistor_factor(26, 2000, coefficients) - startup.resistor_factor(24, 2000, coefficients)) / 2
    assert slope == pytest.approx(-2.47e-3, rel=0.01)


def test_resistor_factor_that_is_not_positive_fails():
    with pytest.raises(startup.StartupError, match="not positive"):
        startup.resistor_factor(1100, 2000, (-1e-3, 0, 0, 25))


def test_garbled_resistor_card_fails():
    with pytest.raises(startup.StartupError, match="no resbody"):
        startup.resistor_coefficients(".model resbody r tc1 = -1e-3 tnom = 25")


def test_sheet_resistance_of_each_corner():
    assert startup.sheet_resistance("high") == 2300
    assert startup.sheet_resistance("low") == 1700
    assert startup.sheet_resistance() == 2000


def test_unknown_resistor_corner_fails():
    with pytest.raises(startup.StartupError, match="medium"):
        startup.sheet_resistance("medium")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(startup.StartupError, match="PDK_ROOT"):
        startup.sheet_resistance("high")


def test_segment_resistance_by_hand():
    assert startup.segment_resistance(800, 2000) == pytest.approx(2000 * 799.9408 / 0.27115, rel=1e-4)


@pytest.mark.parametrize(
    "value, limit, sense, met",
    [(80.0, 80, "max", True), (80.01, 80, "max", False), (1.2, 1.2, "min", True), (1.199, 1.2, "min", False)],
)
def test_budget_edges(value, limit, sense, met):
    assert startup.judge(value, limit, sense) is met


@pytest.mark.parametrize("value", [None, math.nan])
def test_budget_without_figure_fails(value):
    with pytest.raises(startup.StartupError):
        startup.judge(value, 1, "max")


def test_slowest_in_both_orders():
    assert startup.slowest([40.0, 70.0]) == startup.slowest([70.0, 40.0]) == 70.0
    with pytest.raises(startup.StartupError):
        startup.slowest([])


@pytest.mark.parametrize("least, met", [(None, True), (60.0, True), (59.99, False)])
def test_margin_budget(least, met):
    assert startup.margin_met(least) is met


def test_sample_sigma():
    assert startup.sample_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(startup.StartupError, match="equal"):
        startup.sample_sigma([2.5, 2.5, 2.5])
    with pytest.raises(startup.StartupError, match="two samples"):
        startup.sample_sigma([2.5])


def test_settle_time():
    assert startup.settle_time({"t_settle_us": 42.0}, "bench") == 42.0
    with pytest.raises(startup.StartupError, match="no settling time"):
        startup.settle_time({}, "bench")
    with pytest.raises(startup.StartupError, match="no settling time"):
        startup.settle_time({"t_settle_us": float("inf")}, "bench")
    with pytest.raises(startup.StartupError, match="negative"):
        startup.settle_time({"t_settle_us": -2.4}, "bench")


def test_own_rows():
    assert startup.own_rows() == {"disable_vref": 10.0, "disable_current": 10.0, "iq_mismatch": 500.0}
    with pytest.raises(startup.StartupError, match="no sign-off configuration"):
        startup.own_rows(CASES / "absent.toml")
    with pytest.raises(startup.StartupError, match="disable and iq_mismatch rows"):
        startup.own_rows(CASES / "lvref_buffered_garbled.toml")


def test_own_rows_without_supply_mismatch_row_fails(tmp_path):
    text = (ROOT / "signoff" / "lvref.toml").read_text().replace('name = "iq_mismatch"', 'name = "iq_samples"')
    (tmp_path / "lvref.toml").write_text(text)
    with pytest.raises(startup.StartupError, match="iq_mismatch"):
        startup.own_rows(tmp_path / "lvref.toml")


# greatest of the samples, with the coefficient's share at the nominal run added
@pytest.mark.parametrize("samples", [[430.0, 465.0, 412.0], [465.0, 412.0, 430.0]])
def test_greatest_with_coefficient_takes_greatest(samples):
    assert startup.greatest_with_coefficient(samples, 416.0, 439.0) == pytest.approx(488.0)


@pytest.mark.parametrize("greatest, met", [(476.99, True), (477.01, False)])
def test_greatest_with_coefficient_against_row(greatest, met):
    value = startup.greatest_with_coefficient([400.0, greatest], 416.0, 439.0)
    assert startup.judge(value, 500.0, "max") is met


@pytest.mark.parametrize("samples, nominal, hand", [([], 416.0, 439.0), ([float("nan"), 400.0], 416.0, 439.0), ([400.0], None, 439.0), ([400.0], 416.0, "439")])
def test_greatest_with_coefficient_refuses_garbled_input(samples, nominal, hand):
    with pytest.raises(startup.StartupError, match="finite samples"):
        startup.greatest_with_coefficient(samples, nominal, hand)


def test_parameter_file_without_sheet_resistance_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_res_high.spice").write_text(".param sw_sky130_fd_pr__res_high_po_rs = 1000\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(startup.StartupError, match="no xhigh_po sheet resistance"):
        startup.sheet_resistance("high")


def test_node_capacitance_on_a_stand_in():
    circuit = "ix 0 x dc 0 ac 1\nrx x 0 1g\ncx x 0 100f\n"
    values = ngspice.run(circuit, startup.NODE_CONTROL, ROOT / "build" / "tests" / "node_stand_in", measures=["node_c_ff"])
    assert values["node_c_ff"] == pytest.approx(100, rel=0.01)


def test_settled_supply_on_a_stand_in():
    # VREF overshoots to 0.3 V at 0.5 V and falls to 0.2 V at 0.8 V, so it stays within 5% above about 0.77 V.
    circuit = "vdd vdd 0 1.8\nbstand vref 0 v = pwl(v(vdd), 0, 0, 0.5, 0.3, 0.8, 0.2, 1.8, 0.2)\n"
    values = ngspice.run(circuit, startup.SETTLED_SUPPLY_CONTROL, ROOT / "build" / "tests" / "supply_stand_in", measures=["vmin_settled"])
    assert values["vmin_settled"] == pytest.approx(0.77, abs=0.002)
    assert values["vref_peak"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("order", [("sf_85", "sf_-40"), ("sf_-40", "sf_85")])
def test_header_ratio_takes_the_largest_in_either_order(order):
    needed = dict(zip(order, (236.0, 204.0)))
    units = dict(zip(order, (141.0, 9.0)))
    worst, ratio = startup.header_ratio(needed, units)
    assert worst == order[1]
    assert ratio == pytest.approx(204.0 / 9.0)


@pytest.mark.parametrize(
    "needed, units",
    [
        ({}, {}),
        ({"tt": 1.0}, {"ss": 1.0}),
        ({"tt": 1.0}, {"tt": 0.0}),
        ({"tt": 1.0}, {"tt": -2.0}),
        ({"tt": math.nan}, {"tt": 1.0}),
        ({"tt": -1.0}, {"tt": 1.0}),
    ],
)
def test_garbled_header_currents_fail(needed, units):
    with pytest.raises(startup.StartupError):
        startup.header_ratio(needed, units)


def test_cases_cover_the_skewed_corners_at_low_supply():
    skewed = {(case.process, case.temp, case.res) for case in startup.CASES.values() if case.process in ("sf", "fs")}
    assert skewed == {(process, temp, passives) for process in ("sf", "fs") for temp in (-40, 85) for passives in ("low", "high")}
    assert all(startup.CASES[name].vdd == 1.0 for name in startup.SKEWED)
    assert set(startup.SKEWED) <= set(startup.LOOPS)
    assert {startup.ALL_CASES[name].process for name in startup.SUPPLY_CASES} == {"sf", "ff", "fs"}
    assert {startup.ALL_CASES[name].process for name in startup.EN_LOW_HOT} == set(startup.PROCESSES)


def test_header_unit_by_hand(tmp_path):
    # A unit at a drop this small passes current nearly in proportion to it. Twice the drop gives twice the
    # current in strong inversion and 1 - exp(-2 x) over 1 - exp(-x), about 1.8 at x = 5 mV / UT, below threshold.
    currents = {}
    for drop in (0.010, 0.005):
        top = startup.HEADER_UNIT_TOP.format(device="pfet_01v8", w=5.0, l=0.5, vdd=1.0, drain=1.0 - drop)
        job = dict(circuit=top, control=startup.HEADER_UNIT_CONTROL, folder=tmp_path / "build" / f"unit_{drop}", corner="tt", temp=27, options=startup.OPTIONS, measures=("unit_na",))
        currents[drop] = ngspice.run(**job)["unit_na"]
    assert currents[0.010] > 0
    assert 1.8 < currents[0.010] / currents[0.005] < 2.0


def test_quadrature():
    assert startup.quadrature(3, 4) == pytest.approx(5)


def test_parameter_text_round_trip():
    data = tomllib.loads(PARAMETERS.read_text())
    assert tomllib.loads(startup.parameter_text(data)) == data


@pytest.mark.parametrize(
    "change, message",
    [
        (('kit = "sky130"', 'kit = "nokit"'), "kit"),
        (('device = "nfet_03v3_nvt"\nunits = 6', 'device = "nfet_01v8"\nunits = 6'), "not one of"),
        (("l = 0.5\n", "l = 0.45\n"), "outside the model bins"),
        (("[buffer.clamp]", "[buffer.spare]"), "unknown roles"),
        (("[core.m2]\ndevice = \"nfet_01v8_lvt\"\nunits = 4\nfingers = 2", "[core.m2]\ndevice = \"nfet_01v8_lvt\"\nunits = 4\nfingers = 3"), "fingers"),
        (("w = 17.85", "w = 0.82"), "finger width"),
        (("w = 7.0", "w = 0"), "must be positive"),
    ],
)
def test_generator_refuses_bad_parameters(tmp_path, change, message):
    text = PARAMETERS.read_text()
    assert change[0] in text
    params = tmp_path / "params.toml"
    params.write_text(text.replace(change[0], change[1], 1))
    result = generate(params, tmp_path / "out.spice")
    assert result.returncode != 0
    assert message in result.stderr


def test_generator_refuses_missing_cell(tmp_path):
    text = PARAMETERS.read_text()
    params = tmp_path / "params.toml"
    params.write_text(text[: text.index("# Vgs/R bias")])
    result = generate(params, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "[bias] is missing" in result.stderr


def test_generator_refuses_missing_file(tmp_path):
    result = generate(tmp_path / "absent.toml", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no such parameter file" in result.stderr


def test_generator_refuses_garbled_file(tmp_path):
    result = generate(CASES / "lvref_buffered_garbled.toml", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr


def test_netlist_draws_m2_with_shared_drains(netlist):
    text = netlist.read_text()
    assert text.count("sky130_fd_pr__nfet_01v8_lvt\n+ w='17.85' l='4' nf='2'") == 4
    assert "sky130_fd_pr__cap_mim_m3_1" in text


def test_operating_point_of_the_top(netlist):
    circuit, _ = startup.bench("op")
    parts = tomllib.loads(PARAMETERS.read_text())
    values = ngspice.run(
        circuit, startup.operating_control(parts), ROOT / "build" / "tests" / "buffered_op",
        params={"vdd": 1.8}, includes=[netlist], options=startup.OPTIONS, measures=["vref", "iq_na", "bias_na"],
    )
    assert 0.20 < values["vref"] < 0.24
    assert values["iq_na"] < startup.SUPPLY_NA

    # the bias by hand from the resistor, and the return ratio by hand from the operating point
    resistor = parts["bias"]["resistor"]
    hand = values["sense_v"] / (resistor["segments"] * startup.segment_resistance(resistor["l"], startup.sheet_resistance()))
    assert values["bias_na"] * 1e-9 == pytest.approx(hand, rel=0.05)
    core = startup.core_figures(values, parts)

    # Tian's method at M2's gate reads the same ratio, times the buffer's gain of nearly one
    folder = ROOT / "build" / "tests" / "buffered_loop"
    ngspice.run(
        startup.OPEN_TOP + loop.probe("vref", "gate"), ["op"] + loop.control(0.1, 1e7, 20), folder,
        params={"vdd": 1.8}, includes=[netlist], options=startup.OPTIONS,
    )
    data = loop.read(folder / "return_ratio.txt")
    assert loop.dc(data) == pytest.approx(core["hand_return"], rel=0.1)
    assert loop.least_margin(data) >= startup.MARGIN_DEGREES
