"""Design equations of the two-transistor work-function voltage reference."""

import math
import numbers

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def _positive(name, value, least=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite number above zero, got {value!r}")
    if least is not None and value < least:
        raise ValueError(f"{name} must be at least {least}, got {value!r}")
    return float(value)


def thermal_voltage(temp_c):
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise ValueError(f"temp_c must lie above absolute zero, got {temp_c!r}")
    return BOLTZMANN * kelvin / CHARGE


def slope(w1, l1, w2, l2, mu1=1.0, mu2=1.0, cox1=1.0, cox2=1.0):
    """Square root of the beta ratio of M1 over M2."""
    first = _positive("cox1", cox1) * _positive("mu1", mu1) * _positive("w1", w1) * _positive("l2", l2)
    second = _positive("cox2", cox2) * _positive("mu2", mu2) * _positive("w2", w2) * _positive("l1", l1)
    return math.sqrt(first / second)


def equation4(vth1, vth2, vgs1, w1, l1, w2, l2, mu1=1.0, mu2=1.0, cox1=1.0, cox2=1.0):
    """Square-law VREF for any gate-source voltage of M1."""
    k = slope(w1, l1, w2, l2, mu1, mu2, cox1, cox2)
    return vth2 - k * (vth1 - vgs1)


def equation5(vth1, vth2, w1, l1, w2, l2, mu1=1.0, mu2=1.0, cox1=1.0, cox2=1.0):
    """Conventional form, with the gate of M1 on its source."""
    k = slope(w1, l1, w2, l2, mu1, mu2, cox1, cox2)
    return vth2 - k * vth1


def equation6(vth1, vth2, w1, l1, w2, l2, mu1=1.0, mu2=1.0, cox1=1.0, cox2=1.0):
    """Low-voltage form, with the gate of M1 on ground and its source on VREF."""
    k = slope(w1, l1, w2, l2, mu1, mu2, cox1, cox2)
    return (vth2 - k * vth1) / (1 + k)


def _ratio_slope(l_ratio, w_ratio, mu_ratio, cox_ratio):
    product = _positive("cox_ratio", cox_ratio) * _positive("mu_ratio", mu_ratio) * _positive("w_ratio", w_ratio)
    return math.sqrt(product / _positive("l_ratio", l_ratio))


def equation7(vth1, vth2, l_ratio, w_ratio=1.0, mu_ratio=1.0, cox_ratio=1.0):
    """Conventional form with ratios of M1 over M2."""
    k = _ratio_slope(l_ratio, w_ratio, mu_ratio, cox_ratio)
    return vth2 - k * vth1


def equation8(vth1, vth2, l_ratio, w_ratio=1.0, mu_ratio=1.0, cox_ratio=1.0):
    """Low-voltage form with ratios of M1 over M2."""
    k = _ratio_slope(l_ratio, w_ratio, mu_ratio, cox_ratio)
    return (vth2 - k * vth1) / (1 + k)


def specific_current(n, mu, cox, w, l, temp_c):
    """Weak-inversion prefactor I0 of one device."""
    beta = _positive("mu", mu) * _positive("cox", cox) * _positive("w", w) / _positive("l", l)
    return 2 * _positive("n", n, least=1) * beta * thermal_voltage(temp_c) ** 2


def weak_inversion(vth1, vth2, n1, n2, i01, i02, temp_c):
    """Low-voltage form with both devices in weak inversion."""
    n1 = _positive("n1", n1, least=1)
    n2 = _positive("n2", n2, least=1)
    ratio = _positive("i01", i01) / _positive("i02", i02)
    ut = thermal_voltage(temp_c)
    return (vth2 / n2 - vth1 / n1 + ut * math.log(ratio)) / (1 / n1 + 1 / n2)
