"""Design equations of the work-function reference against hand figures."""

import math

import pytest

from characterise import equations

UT27 = 1.380649e-23 * 300.15 / 1.602176634e-19

# Give M1 half the Cox of M2, as its thick oxide does, and sizes that bring k to 3.
DEVICES = dict(w1=12, l1=1, w2=1, l2=2, mu1=300, mu2=400, cox1=0.5, cox2=1)
RATIOS = dict(vth1=-0.2, vth2=0.5, l_ratio=0.5)
WEAK = dict(vth1=-0.2, vth2=0.4, n1=1.5, n2=1.25, i01=1e-6, i02=1e-6, temp_c=27)
SPECIFIC = dict(n=1.5, mu=0.04, cox=8e-3, w=2, l=1, temp_c=27)


def test_equation4_by_hand():
    assert equations.slope(**DEVICES) == pytest.approx(3, rel=1e-12)
    vref = equations.equation4(-0.2, 0.5, -0.1, **DEVICES)
    assert vref == pytest.approx(0.5 - 3 * (-0.2 + 0.1), rel=1e-12)


def test_equation5_by_hand():
    assert equations.equation5(-0.2, 0.5, **DEVICES) == pytest.approx(0.5 + 3 * 0.2, rel=1e-12)


def test_equation6_by_hand():
    vref = equations.equation6(0.1, 0.5, w1=4, l1=1, w2=1, l2=1)
    assert vref == pytest.approx((0.5 - 2 * 0.1) / 3, rel=1e-12)


def test_equation7_and_equation8_by_hand():
    ratios = dict(l_ratio=0.25, w_ratio=2.5, mu_ratio=0.8, cox_ratio=0.5)
    assert equations.equation7(-0.2, 0.5, **ratios) == pytest.approx(0.5 + 2 * 0.2, rel=1e-12)
    assert equations.equation8(-0.2, 0.5, **ratios) == pytest.approx((0.5 + 2 * 0.2) / 3, rel=1e-12)


def test_specific_current_by_hand():
    current = equations.specific_current(1.5, 0.04, 8e-3, 2, 1, 27)
    assert current == pytest.approx(2 * 1.5 * 0.04 * 8e-3 * 2 * UT27**2, rel=1e-12)


def test_weak_inversion_by_hand():
    vref = equations.weak_inversion(-0.2, 0.4, 1.5, 1.25, math.e * 1e-6, 1e-6, 27)
    assert vref == pytest.approx((0.4 / 1.25 + 0.2 / 1.5 + UT27) / (1 / 1.5 + 1 / 1.25), rel=1e-12)


def test_section_4_1_ratios():
    conventional = equations.equation7(-0.2, 0.5, l_ratio=0.5)
    assert conventional == pytest.approx(0.5 + math.sqrt(2) * 0.2, rel=1e-12)
    assert equations.equation8(-0.2, 0.5, l_ratio=0.5) == pytest.approx(conventional / (1 + math.sqrt(2)), rel=1e-12)


def test_paper_forms_with_equal_cox_and_width():
    vth1, vth2, mu1, mu2, l1, l2 = -0.25, 0.45, 350, 420, 3, 0.5
    first, second = math.sqrt(mu2 * l1), math.sqrt(mu1 * l2)
    devices = dict(w1=2, l1=l1, w2=2, l2=l2, mu1=mu1, mu2=mu2)
    paper5 = (first * vth2 - second * vth1) / first
    paper6 = (first * vth2 - second * vth1) / (first + second)
    assert equations.equation5(vth1, vth2, **devices) == pytest.approx(paper5, rel=1e-12)
    assert equations.equation6(vth1, vth2, **devices) == pytest.approx(paper6, rel=1e-12)


def test_ratio_forms_match_device_forms():
    ratios = dict(l_ratio=0.5, w_ratio=12, mu_ratio=0.75, cox_ratio=0.5)
    conventional = equations.equation5(-0.2, 0.5, **DEVICES)
    low_voltage = equations.equation6(-0.2, 0.5, **DEVICES)
    assert equations.equation7(-0.2, 0.5, **ratios) == pytest.approx(conventional, rel=1e-12)
    assert equations.equation8(-0.2, 0.5, **ratios) == pytest.approx(low_voltage, rel=1e-12)


def test_forms_satisfy_equation4():
    conventional = equations.equation5(-0.2, 0.5, **DEVICES)
    assert equations.equation4(-0.2, 0.5, 0, **DEVICES) == pytest.approx(conventional, rel=1e-12)

    vref = equations.equation6(-0.2, 0.5, **DEVICES)
    assert equations.equation4(-0.2, 0.5, -vref, **DEVICES) == pytest.approx(vref, rel=1e-12)


def test_weak_inversion_balances_currents():
    vth1, vth2, n1, n2, i01, i02 = -0.2, 0.4, 1.5, 1.25, 3e-6, 1e-6
    vref = equations.weak_inversion(vth1, vth2, n1, n2, i01, i02, 27)
    first = i01 * math.exp((-vref - vth1) / (n1 * UT27))
    second = i02 * math.exp((vref - vth2) / (n2 * UT27))
    assert first == pytest.approx(second, rel=1e-9)


@pytest.mark.parametrize(
    "n1, n2, i01, i02, expected",
    [
        (1.5, 1.25, 1e-6, 1e-6, 6.8 / 22),
        (1.25, 1.5, 1e-6, 1e-6, 6.4 / 22),
        (1.5, 1.5, 2e-6, 1e-6, 0.3 + 0.75 * UT27 * math.log(2)),
        (1.5, 1.5, 1e-6, 2e-6, 0.3 - 0.75 * UT27 * math.log(2)),
    ],
)
def test_weak_inversion_is_not_symmetric(n1, n2, i01, i02, expected):
    assert equations.weak_inversion(-0.2, 0.4, n1, n2, i01, i02, 27) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", [0, -1])
@pytest.mark.parametrize("name", ["w1", "l1", "w2", "l2"])
def test_bad_size_raises(name, value):
    with pytest.raises(ValueError, match=rf"^{name} "):
        equations.equation6(-0.2, 0.5, **{**DEVICES, name: value})


@pytest.mark.parametrize(
    "function, arguments, name, value",
    [
        (equations.weak_inversion, WEAK, "n1", 0.9),
        (equations.weak_inversion, WEAK, "n2", 0.5),
        (equations.weak_inversion, WEAK, "i01", 0),
        (equations.specific_current, SPECIFIC, "n", 0.99),
        (equations.equation4, dict(vth1=-0.2, vth2=0.5, vgs1=0, **DEVICES), "mu1", math.nan),
        (equations.equation7, RATIOS, "l_ratio", "0.5"),
        (equations.equation8, RATIOS, "cox_ratio", None),
    ],
)
def test_bad_argument_raises(function, arguments, name, value):
    with pytest.raises(ValueError, match=rf"^{name} "):
        function(**{**arguments, name: value})


def test_thermal_voltage():
    assert equations.thermal_voltage(27) == pytest.approx(0.025865, abs=1e-6)


@pytest.mark.parametrize("temp_c", [-273.15, -274])
def test_absolute_zero_raises(temp_c):
    with pytest.raises(ValueError, match="temp_c"):
        equations.thermal_voltage(temp_c)


@pytest.mark.parametrize("value", [0, -1])
@pytest.mark.parametrize(
    "function, arguments, name",
    [
        (equations.equation7, RATIOS, "l_ratio"),
        (equations.equation8, RATIOS, "w_ratio"),
        (equations.specific_current, SPECIFIC, "w"),
        (equations.specific_current, SPECIFIC, "l"),
    ],
)
def test_zero_or_negative_ratio_or_size_raises(function, arguments, name, value):
    with pytest.raises(ValueError, match=rf"^{name} "):
        function(**{**arguments, name: value})


def test_n_of_one_is_accepted():
    assert equations.specific_current(**{**SPECIFIC, "n": 1}) == pytest.approx(2 * 0.04 * 8e-3 * 2 * UT27**2, rel=1e-12)
    assert equations.weak_inversion(**{**WEAK, "n1": 1, "n2": 1}) == pytest.approx((0.4 + 0.2) / 2, rel=1e-12)
