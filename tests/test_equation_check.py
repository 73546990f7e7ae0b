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


@pytest.mark.xfail(reason=F5, raises=AssertionError, strict=True)
@pytest.mark.parametrize("corner", study.CORNERS)
def test_equation6_within_30_percent(checks, corner):
    check = checks[corner]
    assert check["equation6"] == pytest.approx(check["ngspice"], rel=0.3)


def test_node_time_constant_matches_a_current_step(runner):
    node = study.node_time_constants(runner, study.point_from_parameters())
    print(f"C/g {node['node_c_over_g_us']:.4g} us from the admittance, {node['step_t63_us']:.4g} us from the step")
    assert node["step_t63_us"] == pytest.approx(node["node_c_over_g_us"], rel=0.1)
