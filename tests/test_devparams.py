# Device parameter extraction tests

import numpy as np
import pytest

from girth.devparams import acm_drain_current, extract, inverse_f, source_factor, thermal_voltage


def sweep(vt0=0.45, isq=150e-9, n=1.30, aspect=0.5, temp_c=27.0):
    gate = np.linspace(0.0, 1.4, 701)
    current = acm_drain_current(gate, vt0, isq, n, aspect, thermal_voltage(temp_c) / 2, temp_c)
    return gate, current


# known answers
def test_inverse_f_known_points():
    # F(3) = 0 and F(8) = 1 + ln 2 by the UICM
    assert inverse_f(0.0) == pytest.approx(3.0, rel=1e-9)
    assert inverse_f(1.0 + np.log(2.0)) == pytest.approx(8.0, rel=1e-9)


def test_recovers_acm_parameters():
    gate, current = sweep()
    params = extract(gate, current, 0.5, 27.0)
    assert params["vt0"] == pytest.approx(0.45, abs=1e-3)
    assert params["isq"] == pytest.approx(150e-9, rel=0.01)
    assert params["n"] == pytest.approx(1.30, rel=0.005)


def test_recovers_parameters_when_hot():
    gate, current = sweep(vt0=0.52, isq=90e-9, n=1.45, aspect=2.0, temp_c=70.0)
    params = extract(gate, current, 2.0, 70.0)
    assert params["vt0"] == pytest.approx(0.52, abs=1e-3)
    assert params["isq"] == pytest.approx(90e-9, rel=0.01)
    assert params["n"] == pytest.approx(1.45, rel=0.005)


def test_aspect_scales_specific_current():
    gate, current = sweep()
    wide = extract(gate, current, 0.25, 27.0)
    assert wide["isq"] == pytest.approx(300e-9, rel=0.01)


# garbled input
def test_rejects_falling_gate():
    gate, current = sweep()
    with pytest.raises(ValueError):
        extract(gate[::-1], current[::-1], 0.5, 27.0)


def test_rejects_nan():
    gate, current = sweep()
    current[100] = np.nan
    with pytest.raises(ValueError):
        extract(gate, current, 0.5, 27.0)


def test_rejects_sweep_short_of_threshold():
    gate, current = sweep()
    keep = gate < 0.3
    with pytest.raises(ValueError):
        extract(gate[keep], current[keep], 0.5, 27.0)


def test_rejects_missing_points_and_bad_aspect():
    gate, current = sweep()
    with pytest.raises(ValueError):
        extract(gate[:5], current[:5], 0.5, 27.0)
    with pytest.raises(ValueError):
        extract(gate, current[:-1], 0.5, 27.0)
    with pytest.raises(ValueError):
        extract(gate, current, 0.0, 27.0)


def test_source_factor_known_answer():
    # U_REF = 3 at 27 degC is 77.6 mV; a measured 97 mV gives 0.8
    phit = thermal_voltage(27.0)
    assert source_factor(3.0, 3.0 * phit / 0.8, 27.0) == pytest.approx(0.8, rel=1e-9)
    assert source_factor(3.0, 3.0 * phit, 27.0) == pytest.approx(1.0, rel=1e-9)


def test_source_factor_rejects_bad_voltage():
    with pytest.raises(ValueError):
        source_factor(3.0, 0.0, 27.0)
    with pytest.raises(ValueError):
        source_factor(3.0, float("nan"), 27.0)
    with pytest.raises(ValueError):
        source_factor(-1.0, 0.09, 27.0)
