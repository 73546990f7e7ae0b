"""Pair study: TC figures, zero placement, row misses and the choice."""

import math

import pytest

from characterise import study
from generators.lvref_parameters import read_reference

CORNERS = tuple(study.CORNERS)
LIMITS = study.read_limits()

SHOWMOD = """
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xdut.xm1_4:ntvnative_
       toxe              1.16e-08
         u0             0.0898544
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xdut.xm2_1:nshort_mod
       toxe             4.148e-09
         u0             0.0316354
"""


def good_figures():
    corner = {"vref": 0.15, "iq_na": 10.0, "box_tc": 40.0, "line_mv_per_v": 1.0, "vmin": 0.8}
    return {**{name: dict(corner) for name in CORNERS}, "sigma_pct": 1.0, "node_c_over_g_us": 1000.0}


def test_box_and_signed_tc_by_hand():
    assert study.box_tc([0.201, 0.2, 0.1995], 0.2) == pytest.approx(0.0015 / 25 * 1e6)
    assert study.box_tc([0.1995, 0.2, 0.201], 0.2) == pytest.approx(60.0)
    assert study.signed_tc(0.2, 0.201, 0.2) == pytest.approx(40.0)
    assert study.signed_tc(0.201, 0.2, 0.2) == pytest.approx(-40.0)


@pytest.mark.parametrize("tcs", [(100.0, 20.0, -60.0), (-100.0, -20.0, 60.0)])
def test_zero_crossing_interpolates_in_log_ratio(tcs):
    zero = study.zero_crossing((0.25, 0.5, 0.75), tcs)
    fraction = 20 / 80
    assert zero == pytest.approx(math.exp(math.log(0.5) + fraction * math.log(1.5)))


def test_zero_crossing_ignores_input_order():
    forward = study.zero_crossing((0.25, 0.5, 0.75), (100.0, 20.0, -60.0))
    backward = study.zero_crossing((0.75, 0.5, 0.25), (-60.0, 20.0, 100.0))
    assert forward == pytest.approx(backward)


def test_zero_crossing_without_sign_change_is_none():
    assert study.zero_crossing((0.25, 0.5, 0.75), (300.0, 200.0, 100.0)) is None


def test_fitted_zero_of_a_falling_line():
    ratios = (0.25, 0.5, 0.75)
    tcs = [-250 * math.log(ratio / 1.1) for ratio in ratios]
    assert study.fitted_zero(ratios, tcs) == pytest.approx(1.1)


def test_fitted_zero_of_a_rising_line_is_none():
    assert study.fitted_zero((0.25, 0.5, 0.75), (10.0, 20.0, 30.0)) is None


@pytest.mark.parametrize("ratio, end", [(0.6, 0.25), (0.51, 0.25), (0.5, 0.25), (0.49, 0.75), (0.3, 0.75)])
def test_far_end(ratio, end):
    assert study.far_end(ratio) == end


def test_good_figures_miss_nothing():
    assert study.misses(good_figures(), LIMITS) == []


@pytest.mark.parametrize(
    "name, inside, past, words",
    [
        ("vref", 0.1, 0.0999, "VREF"),
        ("iq_na", 500.0, 500.5, "current"),
        ("box_tc", 150.0, 150.1, "TC"),
        ("line_mv_per_v", 15.0, 15.01, "line"),
        ("vmin", 1.0, 1.001, "minimum VDD"),
    ],
)
@pytest.mark.parametrize("corner", CORNERS)
def test_miss_just_past_each_limit(name, inside, past, words, corner):
    figures = good_figures()
    figures[corner][name] = inside
    assert study.misses(figures, LIMITS) == []
    figures[corner][name] = past
    assert [miss for miss in study.misses(figures, LIMITS) if miss.startswith(words)]


def test_sigma_just_past_its_limit():
    figures = good_figures()
    figures["sigma_pct"] = 2.0
    assert study.misses(figures, LIMITS) == []
    figures["sigma_pct"] = 2.01
    assert study.misses(figures, LIMITS) == ["sigma/mean 2.01% over 2%"]


def test_miss_names_the_worst_corner_in_either_order():
    for values in ((160.0, 200.0), (200.0, 160.0)):
        figures = good_figures()
        figures["tt"]["box_tc"], figures["ff_hot"]["box_tc"] = values
        assert study.misses(figures, LIMITS) == ["TC 200 ppm/C over 150 ppm/C"]


def entry(name, c_over_g, placed=True, missed=()):
    figures = good_figures()
    figures["node_c_over_g_us"] = c_over_g
    return {"pair": (name, "m2"), "placed": placed, "figures": figures, "misses": list(missed)}


def test_choice_takes_the_faster_node_in_either_order():
    fast, slow = entry("fast", 1500.0), entry("slow", 6600.0)
    assert study.choose([fast, slow])["pair"][0] == "fast"
    assert study.choose([slow, fast])["pair"][0] == "fast"


def test_choice_skips_a_pair_that_misses_a_row_or_has_no_zero():
    missed = entry("missed", 10.0, missed=["VREF 0.005 V under 0.1 V"])
    unplaced = entry("unplaced", 20.0, placed=False)
    assert study.choose([missed, unplaced, entry("kept", 6600.0)])["pair"][0] == "kept"


def test_no_eligible_pair_raises():
    with pytest.raises(study.StudyError, match="no candidate pair"):
        study.choose([entry("missed", 10.0, missed=["line 20 mV/V over 15 mV/V"])])


def test_model_cards_are_read():
    cards = study.read_cards(SHOWMOD)
    assert cards == {"m1_toxe": 1.16e-08, "m1_u0": 0.0898544, "m2_toxe": 4.148e-09, "m2_u0": 0.0316354}


@pytest.mark.parametrize(
    "text",
    ["", SHOWMOD.replace("u0             0.0316354", "u0             garbled"), SHOWMOD.split(" BSIM4v5 models")[1]],
)
def test_missing_or_garbled_model_cards_raise(text):
    with pytest.raises(study.StudyError, match="showmod printed no"):
        study.read_cards(text)


def test_parameter_text_reads_back(tmp_path):
    point = study.start_point(study.PAIRS[1]).at_ratio(0.6)
    path = tmp_path / "lvref.toml"
    path.write_text(study.parameter_text(point, study.base_parameters()))
    reference = read_reference(path)
    assert (reference.m2.device, reference.m2.units, reference.m2.w, reference.m2.l) == ("nfet_01v8_lvt", 8, 5.0, 6.0)
    assert reference.l_ratio == pytest.approx(0.6)
    assert reference.header == read_reference(study.ROOT / "params" / "lvref.toml").header


def test_trim_takes_the_least_worst_corner_in_either_order():
    first = {0.55: {"tt": 10.0, "ss_cold": 60.0}, 0.6: {"tt": 30.0, "ss_cold": 40.0}}
    second = {0.6: {"ss_cold": 40.0, "tt": 30.0}, 0.55: {"ss_cold": 60.0, "tt": 10.0}}
    assert study.least_worst(first) == (0.6, 40.0)
    assert study.least_worst(second) == (0.6, 40.0)


def test_trim_tie_goes_to_the_lower_ratio():
    assert study.least_worst({0.62: {"tt": 30.0}, 0.58: {"tt": 30.0}}) == (0.58, 30.0)


def test_spread_by_hand():
    sigma, relative = study.spread([0.14, 0.15, 0.16])
    assert sigma == pytest.approx(0.01)
    assert relative == pytest.approx(0.01 / 0.15)


@pytest.mark.parametrize("values", [[], [0.15], [-0.1, 0.05], [0.15, 0.15, 0.15]])
def test_spread_of_too_few_or_negative_samples_raises(values):
    with pytest.raises(study.StudyError):
        study.spread(values)


def test_limits_are_the_specification_rows():
    assert LIMITS == {"vref": 0.1, "iq_na": 500.0, "box_tc": 150.0, "line_mv_per_v": 15.0, "vmin": 1.0, "sigma_pct": 2.0}


@pytest.mark.parametrize(
    "text",
    [None, "kind = [", '[[spec]]\nname = "vref"\nmin = 0.1\n', '[[spec]]\nname = "tc"\nmax = "high"\n'],
)
def test_missing_or_garbled_limits_raise(tmp_path, text):
    path = tmp_path / "lvref.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_limits(path)


def test_miss_names_the_lowest_vref_in_either_order():
    for values in ((0.09, 0.05), (0.05, 0.09)):
        figures = good_figures()
        figures["ss_cold"]["vref"], figures["ff_hot"]["vref"] = values
        assert study.misses(figures, LIMITS) == ["VREF 0.050 V under 0.1 V"]


@pytest.mark.parametrize("tcs, zero", [((40.0, 0.0, -40.0), 0.5), ((40.0, 20.0, 0.0), 0.75), ((0.0, 20.0, 40.0), 0.25)])
def test_zero_crossing_on_a_sweep_point(tcs, zero):
    assert study.zero_crossing((0.25, 0.5, 0.75), tcs) == zero


@pytest.mark.parametrize("values", [(0.12, 0.15, 0.18), (0.18, 0.15, 0.12)])
def test_lowest_and_greatest_over_corners_in_either_order(values):
    figures = good_figures()
    for corner, value in zip(CORNERS, values):
        figures[corner]["vref"] = value
    assert study.lowest(figures, "vref") == 0.12
    assert study.greatest(figures, "vref") == 0.18
