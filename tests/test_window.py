# Counting window tests

import math
import random
import subprocess
from pathlib import Path

import numpy as np
import pytest

from girth.oscillator import read_edges
from girth.spice import CONTROL_SOURCES
from girth.window import (CLOCK_EDGE, CODE_FULL, CONVERSION_CLOCK, TRIPS, Clock, WindowError, clock_source,
                          conversion_sequence, count_window, crossings)

ROOT = Path(__file__).resolve().parent.parent
RTL = CONTROL_SOURCES
BENCH = ROOT / "tests" / "logic" / "window_tb.sv"
CASES = ROOT / "tests" / "cases"
SEQUENCE = conversion_sequence()


def toggles(first, period, count=TRIPS + 1, rising=True):
    return [(first + i * period, rising if i % 2 == 0 else not rising) for i in range(count)]


def run_rtl(times, workdir):
    image = workdir / "window_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, RTL), str(BENCH)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    edge_file = workdir / "edges.txt"
    edge_file.write_text("".join(f"{t * 1e9:.3f}\n" for t in times))
    run = subprocess.run(["vvp", "-n", str(image), f"+edges={edge_file}"], capture_output=True,
                         text=True, timeout=300)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert "code" in figures, run.stdout
    return figures


# clock and sequence
def test_clock_source_crosses_half_the_supply_on_the_modelled_edges():
    assert CONVERSION_CLOCK.time(0) == pytest.approx(201e-9)
    assert CONVERSION_CLOCK.period == pytest.approx(125e-9)
    expression = clock_source("1.8").split("=", 1)[1]

    def level(time):
        return eval(expression, {"tanh": math.tanh, "sin": math.sin, "time": time})

    # rising and falling edges through 0.9 V, 10 to 90 % in CLOCK_EDGE, over a whole conversion
    for index in (0, 1, 800, 3500):
        rise = CONVERSION_CLOCK.time(index)
        fall = rise + CONVERSION_CLOCK.period / 2
        assert level(rise) == pytest.approx(0.9, abs=1e-3)
        assert level(fall) == pytest.approx(0.9, abs=1e-3)
        assert level(rise - CLOCK_EDGE / 2) == pytest.approx(0.18, abs=2e-3)
        assert level(rise + CLOCK_EDGE / 2) == pytest.approx(1.62, abs=2e-3)
        assert level(fall - CLOCK_EDGE / 2) == pytest.approx(1.62, abs=2e-3)
        assert level(rise + CONVERSION_CLOCK.period / 4) == pytest.approx(1.8, abs=1e-6)
        assert level(fall + CONVERSION_CLOCK.period / 4) == pytest.approx(0.0, abs=1e-6)


def test_clock_index_is_the_next_edge_strictly_after():
    clock = Clock(201e-9, 125e-9)
    assert clock.index_after(0.0) == 0
    assert clock.index_after(201e-9) == 1
    assert clock.index_after(200.999e-9) == 0
    assert clock.index_after(326.001e-9) == 2
    with pytest.raises(WindowError):
        clock.index_after(float("nan"))


def test_enables_rise_on_the_ninth_and_809th_edges():
    assert SEQUENCE.enable_index == 9
    assert SEQUENCE.release_index == 809
    assert SEQUENCE.release_time == pytest.approx(101.326e-6)


# counting
def test_known_answer_of_a_whole_window():
    # 64 clock periods each, the first edge 30 ns after a clock edge
    first = CONVERSION_CLOCK.time(900) + 30e-9
    count = count_window(toggles(first, 8e-6), SEQUENCE)
    assert count.code == 2048
    assert not count.error
    assert count.exact == pytest.approx(2048.0)


def test_an_edge_just_before_and_just_after_a_clock_edge():
    edge = CONVERSION_CLOCK.time(1000)
    period = 8e-6 + 10e-9
    before = count_window(toggles(edge - 1e-12, period), SEQUENCE)
    after = count_window(toggles(edge + 1e-12, period), SEQUENCE)

    # 32 periods of 64.08 cycles end 2.56 cycles after the clock edge that follows the first one
    assert before.code == 2051
    assert after.code == 2050


def test_last_edge_just_before_and_just_after_a_clock_edge():
    first = CONVERSION_CLOCK.time(1000) + 60e-9
    period = 8e-6
    early = toggles(first, period)
    late = toggles(first, period)
    early[-1] = (CONVERSION_CLOCK.time(3049) - 1e-12, early[-1][1])
    late[-1] = (CONVERSION_CLOCK.time(3049) + 1e-12, late[-1][1])
    assert count_window(early, SEQUENCE).code == 2048
    assert count_window(late, SEQUENCE).code == 2049


def test_short_window_scales_the_measured_periods():
    first = CONVERSION_CLOCK.time(900) + 30e-9
    edges = toggles(first, 8e-6, count=9)
    count = count_window(edges, SEQUENCE, 8)
    assert count.code == 2048
    assert count.exact == pytest.approx(2048.0)
    assert count.last_edge == pytest.approx(first + 32 * 8e-6)


def test_short_window_follows_a_drifting_period():
    # periods that settle from 8.1 to 8 us read higher from the first eight
    first = CONVERSION_CLOCK.time(900) + 30e-9
    times = [first]
    for i in range(TRIPS):
        times.append(times[-1] + 8e-6 + 0.1e-6 * np.exp(-i / 4))
    edges = [(t, i % 2 == 0) for i, t in enumerate(times)]
    whole = count_window(edges, SEQUENCE)
    short = count_window(edges, SEQUENCE, 8)
    assert short.exact - whole.exact == pytest.approx(
        32 * 8e6 * (times[8] - first) / 8 - 8e6 * (times[32] - first), rel=1e-9)
    assert short.exact > whole.exact + 8


def test_watchdogs_end_with_error():
    slow = count_window(toggles(SEQUENCE.release_time + 10e-6, 33e-6), SEQUENCE)
    assert slow.error and slow.code == CODE_FULL
    late = count_window(toggles(SEQUENCE.release_time + 40e-6, 8e-6), SEQUENCE)
    assert late.error and late.code == CODE_FULL
    long = count_window(toggles(SEQUENCE.release_time + 8e-6, 16e-6), SEQUENCE)
    assert long.error and long.code == CODE_FULL


def test_a_fast_oscillator_leaves_the_code_window():
    count = count_window(toggles(SEQUENCE.release_time + 4e-6, 3.9e-6), SEQUENCE)
    assert count.error
    assert count.code < 1024


def test_missing_and_garbled_edges_fail():
    first = CONVERSION_CLOCK.time(900) + 30e-9
    edges = toggles(first, 8e-6)
    with pytest.raises(WindowError):
        count_window(edges[:TRIPS], SEQUENCE)
    with pytest.raises(WindowError):
        count_window([], SEQUENCE)
    with pytest.raises(WindowError):
        count_window(edges[:5] + [(edges[5][0], not edges[5][1])] + edges[6:], SEQUENCE)
    with pytest.raises(WindowError):
        count_window([edges[1]] + [edges[0]] + edges[2:], SEQUENCE)
    with pytest.raises(WindowError):
        count_window(edges[:3] + [(edges[2][0] + 50e-9, not edges[2][1])] + edges[3:], SEQUENCE)
    with pytest.raises(WindowError):
        count_window(toggles(SEQUENCE.release_time - 1e-6, 8e-6), SEQUENCE)
    with pytest.raises(WindowError):
        count_window(edges, SEQUENCE, 0)
    with pytest.raises(WindowError):
        count_window(edges, SEQUENCE, 33)


def test_counting_matches_girth_ctrl_in_icarus(tmp_path):
    # random periods and phases, every fourth window opened within 10 ps of a clock edge
    generator = random.Random(7)
    print("comparing 24 windows with the RTL")
    for trial in range(24):
        period = generator.uniform(6.5e-6, 9.5e-6)
        first = SEQUENCE.release_time + generator.uniform(1e-6, 9e-6)
        if trial % 4 == 0:
            edge = CONVERSION_CLOCK.time(CONVERSION_CLOCK.index_after(first))
            first = edge + generator.choice([-10e-12, 10e-12])
        times = [first + i * period + generator.uniform(-3e-9, 3e-9) for i in range(TRIPS + 1)]
        figures = run_rtl(times, tmp_path)
        count = count_window([(t, i % 2 == 0) for i, t in enumerate(times)], SEQUENCE)
        assert int(figures["code"]) == count.code, trial
        assert int(figures["error"]) == int(count.error), trial
        assert float(figures["osc_en_ns"]) == pytest.approx(SEQUENCE.release_time * 1e9)


# waveform edges
def test_crossings_interpolate_both_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.8, 0.6, 0.0]
    found = crossings(times, values, 0.9)
    assert found[0] == (pytest.approx(0.9), True)
    assert found[1] == (pytest.approx(2.75), False)
    assert len(found) == 2


def test_crossings_refuse_garbled_waveforms():
    with pytest.raises(WindowError):
        crossings([0.0, 1.0], [0.0], 0.9)
    with pytest.raises(WindowError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9)
    with pytest.raises(WindowError):
        crossings([0.0, 1.0], [0.0, float("nan")], 0.9)
    with pytest.raises(WindowError):
        crossings([0.0], [0.0], 0.9)


def test_read_edges_from_a_wrdata_file():
    edges = read_edges(CASES / "osc_wrdata.dat", 1.8)
    assert [rising for _, rising in edges] == [True, False, True]
    assert edges[0][0] == pytest.approx(108.0e-6)
    assert edges[2][0] == pytest.approx(124.1e-6)


def test_read_edges_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(WindowError):
        read_edges(tmp_path / "missing.dat", 1.8)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 1.0e-6  0.0\n 2.0e-6  x\n")
    with pytest.raises(WindowError):
        read_edges(garbled, 1.8)
    single = tmp_path / "single.dat"
    single.write_text(" 1.0e-6\n 2.0e-6\n")
    with pytest.raises(WindowError):
        read_edges(single, 1.8)
