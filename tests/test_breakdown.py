# Mismatch breakdown tests

import math
from pathlib import Path

import pytest

from girth import breakdown

CASE = Path(__file__).parent / "cases" / "breakdown_netlist.spice"
COEFFICIENTS = {"nfet": 3.356e-3, "pfet": 5.856e-3}


def groups():
    return {(d.cell, d.name): breakdown.group_of(d) for d in breakdown.read_devices(CASE.read_text())}


# known answers
def test_groups_follow_roles():
    found = groups()
    assert found[("scm_wi", "xm1")] == "wi_m1"
    assert found[("scm_wi", "xm3")] == "wi_m2"
    assert [found[("scm_mi", n)] for n in ("xm1", "xm2", "xm3", "xm4")] == ["mi_m4", "mi_m4", "mi_m3", "mi_m3"]
    assert found[("ota", "xm3a")] == found[("ota", "xm3b")] == "ota_m3"
    assert found[("pmirror", "xm1")] == "core_wi_gate"
    assert found[("pmirror", "xm5")] == "bias_diode"
    assert found[("pmirror", "xm6")] == "bit2"
    assert found[("pmirror", "xm7")] == "fixed_block"
    assert found[("pmirror", "xm8")] == "tap_ipnp"


def test_continued_line_keeps_its_fingers():
    core = [d for d in breakdown.read_devices(CASE.read_text()) if d.cell == "pmirror" and d.name == "xm1"][0]
    assert (core.width, core.length, core.fingers) == (8.0, 20.0, 2)


def test_unit_sigma_of_the_scm_unit():
    unit = breakdown.Device("scm_wi", "xm1", "d", "g", "s", "nfet", 3.5, 7.0, 1)
    assert breakdown.unit_sigma(unit, COEFFICIENTS) == pytest.approx(0.7025e-3, rel=2e-3)
    pair = breakdown.Device("ota", "xm1", "d", "g", "s", "pfet", 250.0, 2.0, 50)
    assert breakdown.unit_sigma(pair, COEFFICIENTS) == pytest.approx(5.856e-3 / math.sqrt(500), rel=1e-9)


def point(ratio):
    return {70: {"veb": ratio, "iramp": 1.0}, 27: {"veb": 1.0, "iramp": 1.0}}


def test_share_of_a_known_slope_and_order():
    # ln r moves by 1e-3 per mV of shift in group a and 3e-3 in group b
    step = 1e-3
    points = {
        "a": {"+": point(math.exp(1e-3)), "-": point(math.exp(-1e-3))},
        "b": {"+": point(math.exp(-3e-3)), "-": point(math.exp(3e-3))},
    }
    groups = {"a": [1e-3] * 4, "b": [2e-3]}
    rows = breakdown.shares(groups, points, step, -0.005)
    assert [row.group for row in rows] == ["b", "a"]
    # a: 1/V slope 1, sigma of four units 0.5 mV, so 0.5e-3 / 0.005 = 0.1 degC
    assert rows[1].share_c == pytest.approx(0.1, rel=1e-6)
    assert rows[0].share_c == pytest.approx(3.0 * 2e-3 / 0.005, rel=1e-6)
    assert breakdown.total(rows) == pytest.approx(math.hypot(0.1, 1.2), rel=1e-6)

    # the same groups listed the other way give the same order
    rows = breakdown.shares(dict(reversed(list(groups.items()))), points, step, -0.005)
    assert [row.group for row in rows] == ["b", "a"]


def test_coefficients_from_the_kit_text():
    text = ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
            "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n"
            "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    assert breakdown.read_coefficients(text) == COEFFICIENTS


# bad input
def test_missing_cell_fails():
    text = CASE.read_text().replace(".subckt ota", ".subckt other")
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_devices(text)


def test_garbled_device_fails():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_devices(CASE.read_text().replace("L=2 W=250", "L=2 W=wide"))
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_devices(CASE.read_text().replace("sky130_fd_pr__pfet_01v8 L=2", "nokit_pfet L=2"))


def test_missing_run_and_dead_point_fail():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares({"a": [1e-3]}, {}, 1e-3, -0.005)
    dead = {"a": {"+": {70: {"veb": 0.5, "iramp": 0.0}, 27: {"veb": 0.6, "iramp": 1e-7}}, "-": point(1.0)}}
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares({"a": [1e-3]}, dead, 1e-3, -0.005)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares({"a": [1e-3]}, {"a": {"+": point(1.0), "-": point(1.0)}}, 1e-3, 0.005)


def test_missing_coefficient_fails():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_coefficients("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
