"""Corner crossings: case list, selection and failures, without the extraction."""

import pytest

from characterise import crossings, ngspice

LIMITS = crossings.read_limits()
CASE = crossings.Case("sf_hot_1v0_low", "sf", 85, 1.0, "low", "low")
FIGURES = {"vref": 0.2, "iq_na": 200.0, "vds_p": 0.3, "vds_n": 0.3}


def test_forty_crossings():
    cases = crossings.cases()
    assert len(cases) == 40
    assert len({case.name for case in cases}) == 40
    assert {(case.process, case.temp, case.vdd, case.res, case.cap) for case in cases} == {
        (process, temp, vdd, passives, passives)
        for process in ("tt", "ss", "ff", "sf", "fs")
        for temp in (-40, 85)
        for vdd in (1.0, 1.8)
        for passives in ("high", "low")
    }


def test_limits_from_locked_file():
    assert (LIMITS["vref"].value, LIMITS["vref"].sense) == (0.1, "min")
    assert (LIMITS["iq_na"].value, LIMITS["iq_na"].sense) == (500.0, "max")
    assert LIMITS["startup_vdd"].value == LIMITS["startup_en"].value == 100.0


# lower limit, VREF at least 0.1 V
@pytest.mark.parametrize("value, near", [(0.1195, True), (0.1205, False), (0.105, True), (0.09, True)])
def test_near_lower_limit(value, near):
    assert LIMITS["vref"].near(value) is near


# upper limit, supply current at most 500 nA
@pytest.mark.parametrize("value, near", [(401.0, True), (399.0, False), (480.0, True), (520.0, True)])
def test_near_upper_limit(value, near):
    assert LIMITS["iq_na"].near(value) is near


def test_headroom_near_in_thermal_voltages():
    ut = crossings.thermal_voltage(85)
    inside = crossings.assess(CASE, ({**FIGURES, "vds_n": 4.7 * ut}, None))
    outside = crossings.assess(CASE, ({**FIGURES, "vds_n": 4.9 * ut}, None))
    assert crossings.reasons(inside, LIMITS) == ["buffer input drain-source voltage 4.7 UT, within 20% of its limit of 4 UT"]
    assert crossings.reasons(outside, LIMITS) == []


def test_missing_figure_is_not_met():
    assert not LIMITS["vref"].met(None)
    assert not LIMITS["iq_na"].met(float("nan"))
    assert LIMITS["iq_na"].near(None)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="no extracted netlist"):
        crossings.check_netlist(tmp_path / "lvref.spice")


def test_netlist_without_inner_nets_fails(tmp_path):
    path = tmp_path / "lvref.spice"
    path.write_text(".subckt lvref VDD VSS EN VREF\nX1 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(crossings.CrossingsError, match="xbuf_fold_p, xbuf_fold_n, xbuf_tail"):
        crossings.check_netlist(path)


def test_netlist_with_other_port_order_fails(tmp_path):
    path = tmp_path / "lvref.spice"
    path.write_text(".subckt lvref VSS VDD EN VREF\n.ends\n")
    with pytest.raises(crossings.CrossingsError, match="no .subckt lvref VDD VSS EN VREF"):
        crossings.check_netlist(path)


def test_op_run_without_figure_fails_with_message():
    row = crossings.assess(CASE, ({"vref": 0.2, "iq_na": 200.0, "vds_p": 0.3}, None))
    assert row.error == "the op bench at sf_hot_1v0_low gave no vds_n"
    assert not crossings.op_met(row, LIMITS)
    assert crossings.reasons(row, LIMITS) == ["the op bench gave no figures"]


def test_failed_run_is_kept_and_missed(monkeypatch):
    def fail(**work):
        raise ngspice.SimulationError("ngspice failed on run.sp (exit 1): timestep too small")

    monkeypatch.setattr(ngspice, "run", fail)
    outcome = crossings.run_jobs([{"folder": "unused"}], workers=1)
    assert outcome == [(None, "ngspice failed on run.sp (exit 1): timestep too small")]
    row = crossings.assess(CASE, outcome[0])
    assert not crossings.op_met(row, LIMITS)
    assert "run failed" in crossings.report([row], LIMITS, "a test run")


@pytest.mark.parametrize("values", [{"vref_dc": 0.2}, {"t_settle_us": float("nan")}])
def test_startup_without_time_fails_with_message(values):
    with pytest.raises(crossings.StartupError, match="startup_vdd at tt printed no settling time"):
        crossings.settle_time(values, "startup_vdd at tt")


def test_startup_missing_is_not_met():
    row = crossings.assess(CASE, (FIGURES, None))
    row.startup = {"startup_vdd": 40.0}
    assert not crossings.startup_met(row, LIMITS)
    row.startup["startup_en"] = 100.5
    assert not crossings.startup_met(row, LIMITS)
    row.startup["startup_en"] = 60.0
    assert crossings.startup_met(row, LIMITS)
