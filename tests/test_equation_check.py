"""Equation (6), the weak-inversion balance and the core node's C/g against ngspice at the block's sizes."""

import pytest

from characterise import study

F5 = (
    "listed miss: equation (6) is a square-law result while both devices sit in weak inversion, "
    "so it reads about twice the simulated VREF (design review, F5)"
)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return study.Runner(tmp_path_factory.mktemp("study") / "build")


@pytest.fixture(scope="module")
def checks(runner):
    return study.equation_check(runner, study.point_from_parameters())


@pytest.mark.parametrize("corner", study.CORNERS)
def test_weak_inversion_form_within_30_percent(checks, corner):
    check = checks[corner]
    assert check["weak_inversion"] == pytest.approx(check["ngspice"], rel=0.3)


@pytest.mark.xfail(reason=F5)
@pytest.mark.parametrize("corner", study.CORNERS)
def test_equation6_within_30_percent(checks, corner):
    check = checks[corner]
    assert check["equation6"] == pytest.approx(check["ngspice"], rel=0.3)


def test_node_time_constant_matches_a_current_step(runner):
    point = study.point_from_parameters()
    node = runner.run([runner.job(point, "ss_cold", "node", study.NODE_CONTROL, extra="iprobe 0 vref dc 0 ac 1\n")])[0]
    constant = node["node_c_over_g_us"]

    # Step 0.1 pA into VREF from the operating point, small enough to stay linear.
    control = [
        f"tran {constant / 200:.4g}u {constant * 8:.4g}u",
        "let start = v(vref)[0]",
        "let final = v(vref)[length(v(vref)) - 1]",
        "let target = start + 0.632 * (final - start)",
        "meas tran t63 when v(vref)=target rise=1",
        "let t63_us = t63 * 1e6",
        "print t63_us",
    ]
    extra = "istep 0 vref pwl(0 0 1n 1e-13)\n.option reltol=1e-6\n"
    step = runner.run([runner.job(point, "ss_cold", "step", control, extra=extra)])[0]
    assert step["t63_us"] == pytest.approx(constant, rel=0.1)
