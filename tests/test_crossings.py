"""Corner crossings: case list, start-up at every case and failures, without the extraction."""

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


def fake_crossings(monkeypatch, tmp_path, startup):
    queued = []

    def run_jobs(jobs, workers=None):
        queued.extend(jobs)
        return [(FIGURES, None) if job["folder"].parent.name == "op" else startup for job in jobs]

    monkeypatch.setattr(crossings, "bench", lambda name, cell: (f"* {name}\n", ["run"]))
    monkeypatch.setattr(crossings, "run_jobs", run_jobs)
    rows = crossings.crossings("lvref.spice", LIMITS, workers=1, folder=tmp_path / "build" / "crossings")
    return rows, queued


def timed_row(name, vdd_us, en_us):
    row = crossings.assess(crossings.Case(name, "tt", 85, 1.8, "low", "low"), (FIGURES, None))
    row.startup = {"startup_vdd": vdd_us, "startup_en": en_us}
    return row


def test_startup_runs_at_every_case(monkeypatch, tmp_path):
    rows, queued = fake_crossings(monkeypatch, tmp_path, ({"t_settle_us": 20.0}, None))
    names = {case.name for case in crossings.cases()}
    for bench in crossings.START_UP:
        assert {job["folder"].name for job in queued if job["folder"].parent.name == bench} == names
    assert all(row.reasons == [] and crossings.case_met(row, LIMITS) for row in rows)


def test_case_far_from_limits_is_reported():
    row = timed_row("tt_hot_1v8_low", 20.0, 21.0)
    assert crossings.reasons(row, LIMITS) == []
    text = crossings.report([row], LIMITS, "a test run")
    assert "| tt_hot_1v8_low |  | 20.0 us | 21.0 us | met |" in text
    assert "1 of 1 cases met every limit." in text
    assert "## Not run" not in text
    assert "The crossings run no other bench." in text


@pytest.mark.parametrize("bench", ["startup_vdd", "startup_en"])
@pytest.mark.parametrize("time_us, met", [(100.2, False), (99.8, True)])
def test_startup_limit_decides_case(bench, time_us, met):
    row = timed_row("tt_hot_1v8_low", 40.0, 40.0)
    row.startup[bench] = time_us
    assert crossings.op_met(row, LIMITS)
    assert crossings.case_met(row, LIMITS) is met
    text = crossings.report([row], LIMITS, "a test run")
    assert f"{int(met)} of 1 cases met every limit." in text


@pytest.mark.parametrize(
    "startup, error",
    [
        ((None, "ngspice failed on run.sp (exit 1): timestep too small"), "ngspice failed on run.sp (exit 1): timestep too small"),
        (({"vref_dc": 0.2}, None), "startup_vdd at tt_cold_1v0_high printed no settling time"),
    ],
)
def test_failed_startup_is_missed_and_shown(monkeypatch, tmp_path, startup, error):
    rows, _ = fake_crossings(monkeypatch, tmp_path, startup)
    row = rows[0]
    assert crossings.op_met(row, LIMITS)
    assert not crossings.case_met(row, LIMITS)
    assert row.startup_errors["startup_vdd"] == error
    text = crossings.report(rows, LIMITS, "a test run")
    assert "| tt_cold_1v0_high |  | run failed | run failed | MISSED |" in text
    assert "0 of 40 cases met every limit. 40 cases had a run that failed." in text
    assert f"- startup_vdd at tt_cold_1v0_high: {row.startup_errors['startup_vdd']}" in text
    assert "No case gave a start-up time after a VDD step. No case gave a start-up time after an EN step." in text


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_case_line(order):
    rows = [timed_row("early", 30.0, 55.0), timed_row("late", 45.0, 25.0)][::order]
    line = crossings.slowest_text(rows)
    assert line == "The slowest case after a VDD step is late, at 45.0 us. The slowest case after an EN step is early, at 55.0 us."
    assert line in crossings.report(rows, LIMITS, "a test run")


def test_slowest_case_line_counts_untimed_cases():
    rows = [timed_row("early", 30.0, 55.0), crossings.assess(CASE, (FIGURES, None))]
    assert crossings.slowest_text(rows) == (
        "The slowest case after a VDD step is early, at 30.0 us, though only 1 of 2 cases gave a time. "
        "The slowest case after an EN step is early, at 55.0 us, though only 1 of 2 cases gave a time."
    )
