# Temperature bench tests

import importlib.util
import re
from pathlib import Path

import pytest

from girth import oscillator
from girth.figures import FigureError
from girth.oscillator import (SEQUENCE, TRIMMED_GUARD, UNTRIMMED_GUARD, first_period_prediction,
                              oscillator_body, plain_body)
from girth.process import load_typical_code
from girth.trim import K0, Characteristic, Trim
from girth.figures import code_period, period_code
from girth.window import CLOCK_PERIOD, START_EDGE, START_TIME, TRIPS, clock_source

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("temperature")
conversion = load("conversion")


def reading(measured, exact, short_exact):
    return bench.Read(27, 18, measured, round(exact), False, exact, short_exact)


# worst picks
def test_largest_error_in_both_orders():
    readings = {0: 1.5, 27: 26.0, 70: 72.25}
    assert bench.largest_error(readings) == (70, pytest.approx(2.25))
    assert bench.largest_error(dict(reversed(list(readings.items())))) == (70, pytest.approx(2.25))


def test_largest_error_keeps_the_sign_of_a_low_reading():
    readings = {0: -3.0, 27: 27.5, 70: 71.0}
    assert bench.largest_error(readings) == (0, pytest.approx(-3.0))
    assert bench.largest_error({70: 71.0, 27: 27.5, 0: -3.0}) == (0, pytest.approx(-3.0))


def test_largest_error_needs_a_reading():
    with pytest.raises(FigureError):
        bench.largest_error({})


def test_window_change_takes_the_largest_of_the_whole_windows():
    reads = [reading(TRIPS, 2061.4, 2061.2), reading(TRIPS, 2300.0, 2300.7),
             reading(8, 1700.0, 1705.0)]
    assert bench.window_change(reads) == pytest.approx(0.7)
    assert bench.window_change(list(reversed(reads))) == pytest.approx(0.7)


def test_window_change_needs_a_whole_window():
    with pytest.raises(FigureError):
        bench.window_change([reading(8, 2061.0, 2061.0)])


def test_windows_by_read():
    assert bench.periods_for(27, sample=False, tester=True) == TRIPS
    assert bench.periods_for(0, sample=False) == TRIPS
    assert bench.periods_for(27, sample=False) == bench.SHORT_PERIODS
    assert bench.periods_for(70, sample=False) == bench.SHORT_PERIODS
    assert bench.periods_for(27, sample=True, tester=True) == bench.SHORT_PERIODS
    assert bench.periods_for(0, sample=True) == bench.SHORT_PERIODS


# decks agree with the counting model
def test_conversion_deck_drives_the_modelled_clock_and_start():
    body = conversion.CONVERSION.format(trim="", clock=conversion.clock_source(), stop=700)
    assert f"bclk clk_source 0 {clock_source()}\n" in body
    assert "rclk clk_source clk 50\n" in body
    # the smooth clock has no breakpoints, so the cap on the step keeps three points a half cycle
    tran = re.search(r"^tran (\S+)n 700u$", body, re.MULTILINE)
    assert float(tran.group(1)) * 1e-9 * 3 < CLOCK_PERIOD / 2
    start = re.search(r"^vstart start_source 0 pwl\(0 0 (\S+)u 0 (\S+)u", body, re.MULTILINE)
    assert float(start.group(1)) * 1e-6 == pytest.approx(START_TIME)
    assert float(start.group(2)) * 1e-6 == pytest.approx(START_TIME + START_EDGE)


def test_oscillator_deck_raises_the_enables_on_the_logic_edges():
    body = oscillator_body("* trim", vdd=1.8, periods=6, edges=9, edge_file="read.dat")
    enable = re.search(r"^ven en_source 0 pwl\(0 0 (\S+)n 0 (\S+)n", body, re.MULTILINE)
    release = re.search(r"^vosc_en osc_en_source 0 pwl\(0 0 (\S+)n 0 (\S+)n", body, re.MULTILINE)
    middle = (float(enable.group(1)) + float(enable.group(2))) / 2 * 1e-9
    assert middle == pytest.approx(SEQUENCE.enable_time + 1.9e-9, abs=1e-12)
    middle = (float(release.group(1)) + float(release.group(2))) / 2 * 1e-9
    assert middle == pytest.approx(SEQUENCE.release_time + 1.9e-9, abs=1e-12)
    assert "wrdata read.dat v(osc_logic)" in body
    assert "while edge_count < 9\n" in body
    assert "meas tran edge_last when v(osc)=0.9 cross=9" in body


def test_oscillator_deck_runs_long_enough_for_its_period_measure():
    body = oscillator_body("* trim", vdd=1.8, periods=16, edges=9)
    assert "while edge_count < 19\n" in body
    assert "wrdata" not in body


def test_oscillator_deck_caps_the_step_around_each_trip():
    body = oscillator_body("* trim", vdd=1.8, periods=6, edges=9)
    control = body[body.index(".control"):]

    # free steps end a guard before the predicted trip, and a stop bounds each one
    assert "let free_end = edge_time + period * (1 - guard)" in control
    assert "let free_time = free_time + 0.5e-6" in control
    lines = [line.strip() for line in control.splitlines()]
    assert lines.count("set nostepsizelimit") == lines.count("unset nostepsizelimit") == 2

    # the wake runs free with a stop every microsecond, up to a microsecond before osc_en, and
    # the step is capped again from there to the first edge
    first_tran = lines.index(next(line for line in lines if line.startswith("tran ")))
    assert lines.index("set nostepsizelimit") < first_tran
    assert lines[first_tran - 2] == "let wake_time = 1.0e-6"
    assert "  let wake_time = wake_time + 1.0e-6" in control
    wake_end = float(re.search(r"^while wake_time lt (\S+)$", control, re.MULTILINE).group(1))
    assert wake_end == pytest.approx(SEQUENCE.release_time + 0.9e-9 - 1e-6, abs=1e-9)
    first_edge = lines.index("stop when v(osc_logic) > 0.9")
    assert lines.index("unset nostepsizelimit") < first_edge

    # an edge inside a free step, a stalled osc or a missed edge fails the run
    assert 'echo "error: an osc edge came' in control
    assert 'echo "error: no osc edge after osc_en"' in control
    assert 'echo "error: osc stopped after' in control
    assert 'echo "error: the osc period moved by more than half' in control


def test_plain_deck_caps_the_step_throughout():
    plain = plain_body("* trim", vdd=1.8, periods=16)
    stepped = oscillator_body("* trim", vdd=1.8, periods=16)
    control = plain[plain.index(".control"):]
    assert "nostepsizelimit" not in control
    tran = next(line for line in control.splitlines() if line.startswith("tran "))
    assert len(tran.split()) == 3 and tran.split()[1] == "20n"
    assert "cross=3" in control and "cross=19" in control

    # both decks drive the same circuit and enables
    assert plain[:plain.index(".control")] == stepped[:stepped.index(".control")]


step = load("oscillator_step")


def test_step_check_reports_the_change_in_percent_and_codes():
    change, codes = step.compare(8.0, 8.0008)
    assert change == pytest.approx(0.01)
    assert codes == pytest.approx(0.2048)
    change, codes = step.compare(8.0008, 8.0)
    assert change == pytest.approx(-0.01, rel=1e-3)
    assert codes == pytest.approx(-0.2048)


def test_step_check_refuses_a_garbled_period():
    with pytest.raises(FigureError):
        step.compare(8.0, -8.0)
    with pytest.raises(FigureError):
        step.compare(float("nan"), 8.0)


# rereads on the plain deck
def fake_simulation(monkeypatch, tmp_path, first_log):
    decks = []

    def simulate(deck, label):
        decks.append(deck.name)
        if len(decks) == 1:
            deck.with_suffix(".log").write_text(first_log)
            raise bench.BenchError(f"ngspice failed on {deck.name}")
        return "period_us = 8.0\n"

    monkeypatch.setattr(oscillator, "simulate", simulate)
    monkeypatch.setattr(bench, "write_deck", lambda workdir, name, temperature, body: tmp_path / f"{name}.sp")
    monkeypatch.setattr(bench, "read_edges", lambda path, vdd: [100e-6 + 8e-6 * k for k in range(12)])
    monkeypatch.setattr(bench, "count_window", lambda edges, sequence, measured: type(
        "Count", (), {"code": 2048, "error": False, "exact": 2048.0})())
    return decks


def test_early_trip_in_a_free_step_rereads_on_the_plain_deck(monkeypatch, tmp_path):
    decks = fake_simulation(monkeypatch, tmp_path,
                            "error: an osc edge came more than 0.05 of a period early, inside a free step\n")
    result = bench.read(tmp_path, 27, 17, 8, 1.8, (8.0, 0.2))
    assert decks == ["read_27c_w17_8p.sp", "read_27c_w17_8p_plain.sp"]
    assert result.code == 2048


def test_other_failures_are_reread_on_the_plain_deck(monkeypatch, tmp_path):
    decks = fake_simulation(monkeypatch, tmp_path, "error: osc stopped after 3 edges\n")
    result = bench.read(tmp_path, 27, 17, 8, 1.8, (8.0, 0.2))
    assert decks == ["read_27c_w17_8p.sp", "read_27c_w17_8p_plain.sp"]
    assert result.code == 2048


def test_predicted_first_edge_steps_freely_from_osc_en():
    body = oscillator_body("* trim", vdd=1.8, periods=2, edges=5, first_period_us=8.0,
                           prediction_guard=0.35)
    control = body[body.index(".control"):]
    # the loop finds the first edge from osc_en with the prediction's guard, then the first guard
    assert f"let edge_time = {SEQUENCE.release_time * 1e9 + 0.9:.3f}e-9" in control
    assert "let period = 8.000000e-6" in control
    assert "let guard = 0.35" in control
    assert "let edge_count = 0" in control
    assert "  if edge_count eq 0\n    let guard = 0.2\n" in control
    assert 'echo "error: no osc edge after osc_en"' not in control
    # both forms drive the same circuit
    plain = oscillator_body("* trim", vdd=1.8, periods=2, edges=5)
    assert plain[:plain.index(".control")] == body[:body.index(".control")]


@pytest.mark.parametrize("period, guard", [(0.0, 0.2), (-8.0, 0.2), (8.0, 0.0), (8.0, 1.0)])
def test_a_garbled_prediction_fails(period, guard):
    with pytest.raises(ValueError):
        oscillator_body("* trim", first_period_us=period, prediction_guard=guard)


def test_predictions_follow_the_characteristic():
    # a code of 2048 is 32 periods of 64 clock cycles, 8 us each, and the two conversions invert
    assert code_period(2048) == pytest.approx(8e-6)
    assert period_code(code_period(2153.5)) == pytest.approx(2153.5)
    path = ROOT / "girth" / "characteristic.json"
    characteristic = Characteristic.load(path)
    typical_27 = load_typical_code(path)
    offset = characteristic.offset_codes

    # the untrimmed read is the typical part at word 16, and other words follow the trim law
    period, guard = first_period_prediction(characteristic, typical_27, 27, 16)
    assert period == pytest.approx(code_period(typical_27) * 1e6)
    assert guard == UNTRIMMED_GUARD
    period_4, _ = first_period_prediction(characteristic, typical_27, 27, 4)
    expected = (typical_27 - offset) * (K0 + 16) / (K0 + 4) + offset
    assert period_4 == pytest.approx(code_period(expected) * 1e6)
    assert period_4 / period > 1.2

    # a trimmed read is that part's code at its word
    trim = Trim(19, 0.0, characteristic.code(27))
    period, guard = first_period_prediction(characteristic, typical_27, 70, 19, trim)
    assert period == pytest.approx(code_period(characteristic.code(70)) * 1e6)
    assert guard == TRIMMED_GUARD

    # a residual scales the prediction as read_temperature scales the code
    high = Trim(19, 20.0, trim.target)
    period_high, _ = first_period_prediction(characteristic, typical_27, 70, 19, high)
    assert period_high / period == pytest.approx((trim.target + 20) / trim.target)


def test_prediction_covers_the_slow_read_far_from_its_trim():
    # a slow part read at 10 degC and word 4 ran about 13 us, against 8.6 us predicted from a
    # trimmed part; through the trim law the prediction is within half a period of it
    path = ROOT / "girth" / "characteristic.json"
    characteristic = Characteristic.load(path)
    period, guard = first_period_prediction(characteristic, load_typical_code(path), 10, 4)
    slow = 1.16 * period
    assert abs(slow - period) < 0.5 * period
    assert (1 - guard) * period < 0.8 * period


@pytest.mark.parametrize("code", [0, -5, float("nan"), float("inf")])
def test_a_garbled_code_has_no_period(code):
    with pytest.raises(FigureError):
        code_period(code)
