"""Settle-time measurement of the start-up and restart decks, run on a stand-in with a known waveform."""

from pathlib import Path

import pytest

from characterise import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["startup_vdd", "startup_en"]
RESTART_DECKS = {"restart_en": 16, "restart_vdd": 16, "restart_vdd_long": 511}
FINAL = 0.2

# VREF's waveform after t = 0; its DC value is FINAL, and the 1% band starts at 0.198 V.
WAVEFORMS = {
    "settles_50us": "pwl(0 0 50u 0.198 60u 0.2)",
    "settles_101us": "pwl(0 0 101u 0.198 110u 0.2)",
    "never_outside": "pwl(0 0.199 1m 0.2)",
    "outside_at_end": "pwl(0 0 1m 0.18)",
}

# VREF holds FINAL, falls while the block is off and comes back; each restart deck counts from its release in us.
def restart_waveforms(release):
    return {
        "back_at_50us": f"pwl(0 0.2 11u 0.2 12u 0 {release + 50}u 0.198 {release + 60}u 0.2)",
        "back_at_81us": f"pwl(0 0.2 11u 0.2 12u 0 {release + 81}u 0.198 {release + 91}u 0.2)",
        "back_at_101us": f"pwl(0 0.2 11u 0.2 12u 0 {release + 101}u 0.198 {release + 111}u 0.2)",
        "never_outside": "pwl(0 0.2 1m 0.2)",
        "outside_at_end": "pwl(0 0.2 11u 0.2 12u 0 4m 0.18)",
        "back_before_release": "pwl(0 0.2 11u 0.2 12u 0 13u 0.2)",
    }


def split(deck):
    lines = (ROOT / "benches" / "lvref" / f"{deck}.sp").read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return "\n".join(lines[1:start]), lines[start + 1 : end]


def settle(deck, case, waveforms=WAVEFORMS):
    circuit, control = split(deck)
    stand_in = f"""
.subckt lvref vdd vss en vref
vstand vref vss dc {FINAL} {waveforms[case]}
.ends lvref
"""
    folder = ROOT / "build" / "tests" / f"{deck}_{case}"
    values = ngspice.run(stand_in + circuit, control, folder, params={"vdd": 1.8})
    return values, (folder / "run.log").read_text()


@pytest.mark.parametrize("deck", DECKS)
def test_settle_at_50us(deck):
    values, _ = settle(deck, "settles_50us")
    assert values["vref_dc"] == pytest.approx(FINAL, rel=1e-6)
    assert values["t_settle_us"] == pytest.approx(50, abs=1)


@pytest.mark.parametrize("deck", DECKS)
def test_settle_just_past_limit(deck):
    values, _ = settle(deck, "settles_101us")
    assert 100 < values["t_settle_us"] < 102


@pytest.mark.parametrize("deck", DECKS)
def test_never_outside_gives_no_figure(deck):
    values, log = settle(deck, "never_outside")
    assert "t_settle_us" not in values
    assert "never left the 1% band" in log


@pytest.mark.parametrize("deck", DECKS)
def test_outside_at_end_gives_no_figure(deck):
    values, log = settle(deck, "outside_at_end")
    assert "t_settle_us" not in values
    assert "second half of every run" in log


def restart(deck, case):
    return settle(deck, case, restart_waveforms(RESTART_DECKS[deck]))


@pytest.mark.parametrize("deck", RESTART_DECKS)
@pytest.mark.parametrize("case, low, high", [("back_at_50us", 49, 51), ("back_at_81us", 80, 82), ("back_at_101us", 100, 102)])
def test_restart_counts_from_release(deck, case, low, high):
    values, _ = restart(deck, case)
    assert low < values["t_settle_us"] < high


@pytest.mark.parametrize("deck", RESTART_DECKS)
@pytest.mark.parametrize(
    "case, message",
    [
        ("never_outside", "never left the 1% band"),
        ("outside_at_end", "second half of every run"),
        ("back_before_release", "before the release"),
    ],
)
def test_restart_without_figure(deck, case, message):
    values, log = restart(deck, case)
    assert "t_settle_us" not in values
    assert message in log
