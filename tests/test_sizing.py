# Reference sizing tests

import math

import pytest

from girth import sizing


# known answers
def test_uicm_known_points():
    assert sizing.uicm(3.0) == pytest.approx(0.0, abs=1e-12)
    assert sizing.uicm(8.0) == pytest.approx(1.0 + math.log(2.0), rel=1e-12)


def test_mi_point_from_kmi():
    # U_REF = 3 and K_MI = 2 give q_IS3 = 2e/(e-1) and q_ID3 = 2/(e-1)
    point = sizing.mi_from_kmi(3.0, 2.0)
    assert point.if4 == pytest.approx(3.6827, rel=1e-4)
    assert point.alpha3 == pytest.approx(4.4367, rel=1e-4)


def test_weak_inversion_reference_voltage():
    # for small i_f2, U_REF tends to ln(alpha1) + (alpha1 - 1) i_f2 / 4
    assert sizing.uref_of(20, 1e-4) == pytest.approx(math.log(20) + 19 * 1e-4 / 4, abs=1e-5)


def test_if4_closes_the_loop():
    level = sizing.if4_of(5, 3.2)
    assert sizing.uicm(5 * level) - sizing.uicm(level) == pytest.approx(3.2, abs=1e-9)
    assert sizing.if4_of(4, 3.2) > level


def test_design_current_follows_isq():
    base = sizing.design()
    assert base.alpha1 == 64
    assert base.alpha3 == 8
    assert base.current == pytest.approx(107.3e-9, rel=0.02)
    assert base.if4 == pytest.approx(3.76, rel=0.01)
    doubled = sizing.design(isq=2 * sizing.UNIT_NFET["isq"])
    assert doubled.current == pytest.approx(2 * base.current, rel=1e-6)


def test_plain_acm_gives_the_first_prediction():
    # alpha1 = 20 without source factors is the first cut's 99 nA and 84 mV
    plain = sizing.design(alpha3=5, m2_parallel=19, source_factor={"wi": 1.0, "mi": 1.0})
    assert plain.current == pytest.approx(99.0e-9, rel=0.01)
    assert plain.vref == pytest.approx(83.9e-3, rel=0.01)


def test_source_factors_predict_the_first_cut():
    # the same arrays with the kit's source factors give the 130 nA that the first cut ran at
    first = sizing.design(alpha3=5, m2_parallel=19)
    assert first.current == pytest.approx(130e-9, rel=0.03)
    assert first.vref == pytest.approx(101e-3, rel=0.02)


def test_error_sensitivity_sign_and_size():
    result = sizing.design()
    assert sizing.error_sensitivity(result) == pytest.approx(0.0208, rel=0.02)
    first = sizing.design(alpha3=5, m2_parallel=15)
    assert sizing.error_sensitivity(first) == pytest.approx(0.0327, rel=0.02)


# bad input
def test_rejects_kmi_outside_design_space():
    with pytest.raises(ValueError):
        sizing.mi_from_kmi(3.0, 3.0)
    with pytest.raises(ValueError):
        sizing.mi_from_kmi(3.0, -0.5)


def test_rejects_unit_ratio():
    with pytest.raises(ValueError):
        sizing.if4_of(1, 3.0)


def test_rejects_broken_m3_chain_and_bad_factor():
    with pytest.raises(ValueError):
        sizing.design(m4_series=2, m4_parallel=3)
    with pytest.raises(ValueError):
        sizing.design(source_factor={"wi": 0.0, "mi": 0.9})


def test_command_line_rejects_bad_isq():
    with pytest.raises(SystemExit):
        sizing.main(["--isq", "-1"])
