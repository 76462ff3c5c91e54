# Real-number model tests

import importlib.util
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from girth import model
from girth.spice import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYPICAL = model.read_include(ROOT / "model" / "girth_analog_tt.svh")
ENABLE_NS, RELEASE_NS = model._enables()
ENABLE, RELEASE = ENABLE_NS * 1e-9, RELEASE_NS * 1e-9


def load(name, folder="benches"):
    spec = importlib.util.spec_from_file_location(name, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# synthetic bias deck: pnp current settling at wake_us, tap steps and a rise, with a displacement current
def tap_points():
    edge = model.TAP_EDGE_NS * 1e-9
    points = [(0.0, 0.0)]
    for index, level in enumerate(model.TAP_LEVELS_V):
        points += [(RELEASE + index * model.TAP_HOLD_US * 1e-6, level),
                   (RELEASE + (index + 1) * model.TAP_HOLD_US * 1e-6 - edge, level)]
    start, end = model.sweep_times(RELEASE)
    points += [(start - model.TAP_REST_NS * 1e-9, 0.0), (start, 0.0), (end, model.TAP_LEVELS_V[-1])]
    return np.array(points)


def bias_data(iref=100e-9, veb=0.62, wake_us=40.0, tap=lambda v: 98e-9 * (1 + 0.01 * v), cap=20e-15):
    _, end = model.sweep_times(RELEASE)
    time = np.concatenate([np.arange(0, RELEASE - 1e-6, 0.5e-6), np.arange(RELEASE - 1e-6, end, 10e-9)])
    settle = ENABLE + wake_us * 1e-6
    ipnp = np.where(time < ENABLE, 1e-12, np.where(time < settle, iref * 0.5, iref))
    ipnp = np.where((time >= settle) & (time < settle + 1e-6), iref * 1.02, ipnp)

    # tap voltage and its displacement current
    points = tap_points()
    voltage = np.interp(time, points[:, 0], points[:, 1])
    segment = np.clip(np.searchsorted(points[:, 0], time, side="right") - 1, 0, len(points) - 2)
    dvdt = np.diff(points[:, 1])[segment] / np.diff(points[:, 0])[segment]
    itap = np.array([tap(v) for v in voltage]) - cap * dvdt
    return np.column_stack([time, ipnp, np.full_like(time, veb), itap])


# synthetic ramp deck: a linear ramp of slope current/cap, trips t_c after V_EB and restarts t_r after the edge
def ramp_data(current=100e-9, cap=1.4e-12, veb=0.62, comparator=140e-9, reset=25e-9, vdd=1.8):
    slope = current / cap
    start = RELEASE + 5e-9
    times, ramps, oscs = [0.0, start], [0.0, 0.0], [0.0, 0.0]
    level = 0.0
    for _ in range(model.RAMP_EDGES + 1):
        cross = start + veb / slope
        edge = cross + comparator
        t = np.linspace(start, edge, 400)[1:]
        times += list(t)
        ramps += list(slope * (t - start))
        oscs += [level] * len(t)
        level = vdd - level
        times += [edge + 2e-12, edge + 1e-9, edge + 2e-9]
        ramps += [slope * (edge - start), 0.0, 0.0]
        oscs += [level, level, level]
        start = edge + reset
        times.append(start)
        ramps.append(0.0)
        oscs.append(level)
    time = np.array(times)
    return np.column_stack([time, ramps, oscs, np.full_like(time, veb)])


# tap current
def test_effective_current_of_a_flat_tap():
    assert model.effective_current([0, 0.3, 0.6, 0.9], [100, 100, 100, 100], 0.6) == pytest.approx(100)


def test_effective_current_of_a_sloped_tap():
    levels = np.array([0.0, 0.2, 0.4, 0.6, 0.8])
    currents = 100 * (1 + 0.2 * levels)
    expected = 100 * 0.2 * 0.6 / math.log(1 + 0.2 * 0.6)
    assert model.effective_current(levels, currents, 0.6) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("levels, currents, veb", [
    ([0, 0.3], [100, 100], 0.2),
    ([0, 0.3, 0.6], [100, -1, 100], 0.5),
    ([0, 0.3, 0.6], [100, 100, 100], 0.7),
])
def test_effective_current_refuses_bad_input(levels, currents, veb):
    with pytest.raises(model.ModelError):
        model.effective_current(levels, currents, veb)


# bias deck
def test_bias_known_answer():
    bias = model.analyse_bias(bias_data(), ENABLE, RELEASE)
    assert bias.iref_na == pytest.approx(100, rel=1e-6)
    assert bias.veb_v == pytest.approx(0.62)
    assert bias.wake_us == pytest.approx(41.0, abs=0.6)
    assert bias.tap_currents_na[0] == pytest.approx(98.0, rel=1e-6)
    assert bias.tap_currents_na[-1] == pytest.approx(98 * 1.009, rel=1e-6)
    assert bias.iramp_na == pytest.approx(98 * 1.0031, rel=2e-4)
    assert bias.tap_cap_pf == pytest.approx(0.020, rel=0.02)


def test_bias_tap_capacitance_doubles():
    assert model.analyse_bias(bias_data(cap=40e-15), ENABLE, RELEASE).tap_cap_pf == pytest.approx(0.040, rel=0.02)


def test_bias_refuses_a_dead_reference():
    with pytest.raises(model.ModelError):
        model.analyse_bias(bias_data(iref=-1e-9), ENABLE, RELEASE)


def test_bias_refuses_a_run_that_ends_early():
    data = bias_data()
    with pytest.raises(model.ModelError):
        model.analyse_bias(data[data[:, 0] < RELEASE + 5e-6], ENABLE, RELEASE)


def test_bias_refuses_a_run_that_ends_on_the_tap_rise():
    data = bias_data()
    start, _ = model.sweep_times(RELEASE)
    with pytest.raises(model.ModelError):
        model.analyse_bias(data[data[:, 0] < start + 2e-6], ENABLE, RELEASE)


def test_bias_refuses_a_tap_with_no_charge():
    with pytest.raises(model.ModelError):
        model.analyse_bias(bias_data(cap=-20e-15), ENABLE, RELEASE)


# ramp deck
def test_ramp_known_answer():
    ramp = model.analyse_ramp(ramp_data(), 1.8, 0.62, 100, RELEASE)
    assert ramp.cramp_pf == pytest.approx(1.4, rel=1e-6)
    assert ramp.comparator_ns == pytest.approx(140, abs=0.01)
    assert ramp.reset_ns == pytest.approx(25, abs=0.01)
    assert ramp.slope_v_per_us == pytest.approx(100e-9 / 1.4e-12 * 1e-6)
    assert ramp.period_ns == pytest.approx(1.4e-12 * 0.62 / 100e-9 * 1e9 + 165, abs=0.01)


def test_ramp_tells_comparator_from_reset():
    ramp = model.analyse_ramp(ramp_data(comparator=30e-9, reset=120e-9), 1.8, 0.62, 100, RELEASE)
    assert ramp.comparator_ns == pytest.approx(30, abs=0.01)
    assert ramp.reset_ns == pytest.approx(120, abs=0.01)


def test_ramp_needs_three_edges():
    data = ramp_data()
    with pytest.raises(model.ModelError):
        model.analyse_ramp(data[: len(data) // 2], 1.8, 0.62, 100, RELEASE)


def test_ramp_refuses_a_ramp_below_its_window():
    with pytest.raises(model.ModelError):
        model.analyse_ramp(ramp_data(), 1.8, 10.0, 100, RELEASE)


def test_load_columns_refuses_garbled_files(tmp_path):
    short = tmp_path / "short.dat"
    short.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(model.ModelError):
        model.load_columns(short, 4)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2 3\n1 x 3 4\n")
    with pytest.raises(model.ModelError):
        model.load_columns(garbled, 4)
    with pytest.raises(model.ModelError):
        model.load_columns(tmp_path / "missing.dat", 4)


# period figures
def test_period_error_in_both_orders():
    assert model.period_error_pct(8.04, 8.0) == pytest.approx(0.5)
    assert model.period_error_pct(7.96, 8.0) == pytest.approx(0.5)
    assert model.period_error_pct(8.0, 7.96) == pytest.approx(0.5025, rel=1e-3)


@pytest.mark.parametrize("model_period, transistor_period", [(0, 8.0), (8.0, -1.0), (float("nan"), 8.0)])
def test_period_error_refuses_bad_periods(model_period, transistor_period):
    with pytest.raises(model.ModelError):
        model.period_error_pct(model_period, transistor_period)


def test_edge_period_known_answer():
    edges = [(1e-6 + 8e-6 * k, k % 2 == 0) for k in range(6)]
    assert model.edge_period(edges, 4) == pytest.approx(8e-6)
    with pytest.raises(model.ModelError):
        model.edge_period(edges[:4], 4)
    with pytest.raises(model.ModelError):
        model.edge_period(list(reversed(edges)), 4)


# netlist of the blocks
def test_blocks_bring_the_ramp_tap_out():
    text = model.blocks_subcircuit()
    assert text.startswith(".subckt girth_blocks VDDA VSSA en osc_en trim0 trim1 trim2 trim3 trim4 osc ramp_tap ramp\n")
    assert "\nvramp ramp_port ramp_tap 0\n" in text
    assert "xramp VDDA VSSA en osc_en ramp ishot trip shot_gate ramp" in text


def test_blocks_refuse_an_analog_level_without_the_ramp_port():
    with pytest.raises(BenchError):
        model.blocks_subcircuit(CASES / "model_analog_no_port.spice")


# parameter include
def test_include_round_trip(tmp_path):
    path = tmp_path / "set.svh"
    model.write_include(path, TYPICAL, ["a set"])
    assert model.read_include(path) == TYPICAL


def test_include_refuses_garbled_and_missing_values():
    with pytest.raises(model.ModelError):
        model.read_include(CASES / "model_include_garbled.svh")
    with pytest.raises(model.ModelError):
        model.read_include(CASES / "model_include_missing.svh")


def test_typical_include_says_it_is_generated():
    head = (ROOT / "model" / "girth_analog_tt.svh").read_text().splitlines()[:3]
    assert any("generated by benches/model_parameters.py" in line.lower() for line in head)


# model in Icarus
@pytest.mark.parametrize("word", [3, 28])
@pytest.mark.parametrize("temperature", [0.0, 70.0])
def test_model_period_follows_its_equation(tmp_path, word, temperature):
    edges = model.run_model(TYPICAL, temperature, word, tmp_path, edges=5)
    expected = model.laws(TYPICAL, temperature, word)
    assert model.edge_period(edges, 4) * 1e9 == pytest.approx(expected["period_ns"], abs=1e-3)
    assert (edges[0][0] - RELEASE - model.ENABLE_EDGE_NS / 2 * 1e-9) * 1e9 == pytest.approx(
        expected["first_edge_ns"], abs=1e-3)


def test_model_period_moves_with_word_and_temperature():
    cold = model.laws(TYPICAL, 0.0, 16)["period_ns"]
    hot = model.laws(TYPICAL, 70.0, 16)["period_ns"]
    assert hot < 0.9 * cold
    assert model.laws(TYPICAL, 27.0, 31)["period_ns"] < model.laws(TYPICAL, 27.0, 0)["period_ns"] * 0.8


def test_model_edges_alternate_from_a_low_osc(tmp_path):
    edges = model.run_model(TYPICAL, 27.0, 16, tmp_path, edges=4)
    assert [rising for _, rising in edges] == [True, False, True, False]


def test_model_stops_without_parameters_it_can_use(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(replace(TYPICAL, CRAMP_PF=-1.0), 27.0, 16, tmp_path)


def test_model_refuses_a_word_outside_the_trim():
    with pytest.raises(model.ModelError):
        model.laws(TYPICAL, 27.0, 32)


MODES = """// mode checks
`timescale 1ns/1fs
module girth_modes;
    logic en = 1'b0, osc_en = 1'b0;
    wire osc;
    int edges = 0;
    girth_analog model (.vdda(1'b1), .vssa(1'b0), .en(en), .osc_en(osc_en), .trim0(1'b0), .trim1(1'b0),
                        .trim2(1'b0), .trim3(1'b0), .trim4(1'b1), .osc(osc));
    always @(osc) if (en === 1'b1) edges++;
    initial begin
        #10 $display("off %b", osc);
        en = 1'b1; osc_en = 1'b1;
        #({wake_ns} - 100) $display("wake %b %0d", osc, edges);
        #40000 $display("running %0d", edges);
        osc_en = 1'b0;
        #1 edges = 0;
        #40000 $display("held %0d %b", edges, osc);
        en = 1'b0;
        #1 $display("off %b", osc);
        $finish;
    end
endmodule
"""


def test_model_modes(tmp_path):
    import subprocess
    bench = tmp_path / "modes.sv"
    wake_ns = model.laws(TYPICAL, 27.0, 16)["wake_us"] * 1e3
    bench.write_text(MODES.replace("{wake_ns}", f"{wake_ns:.3f}"))
    image = tmp_path / "modes.vvp"
    built = subprocess.run(["iverilog", "-g2012", f"-I{model.MODEL.parent}", "-s", "girth_modes", "-o", str(image),
                            str(model.MODEL), str(bench)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    lines = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True).stdout.splitlines()
    print(lines)
    assert lines[0] == "off 0"
    assert lines[1] == "wake 0 0"
    assert int(lines[2].split()[1]) >= 3
    held = lines[3].split()
    assert held[1] == "0"
    assert lines[4] == "off 0"


# bench parameters
def test_bench_parameters_hold_the_blocks_at_their_temperature():
    bias = model.Bias(110.0, 0.6, 40.0, (0, 0.75), (100.0, 100.0), 100.0, 0.02)
    ramp = model.Ramp(1.4, 140.0, 25.0, 100 / 1.4 * 1e-3, 8000.0)
    parameters = model.bench_parameters(TYPICAL, 70.0, bias, ramp, 16, 45.0)
    laws = model.laws(parameters, 70.0, 16)
    assert laws["iramp_na"] == pytest.approx(100.0)
    assert laws["veb_v"] == pytest.approx(0.6)
    assert laws["cramp_pf"] == pytest.approx(1.42)

    # the tap's capacitance slows the ramp, and the comparator delay follows the slope
    comparator = 140.0 * (1.42 / 1.4) ** TYPICAL.COMPARATOR_SLOPE_EXPONENT
    assert laws["comparator_ns"] == pytest.approx(comparator)
    assert laws["period_ns"] == pytest.approx(1.42 * 0.6 / 100 * 1e6 + comparator + 25.0)


# parameter fits
def test_coefficients_known_answer():
    generator = load("model_parameters")
    temperatures = [-40, 0, 27, 70, 125]
    values = [2.0 * (1 + 1e-3 * (t - 27) + 2e-6 * (t - 27) ** 2) for t in temperatures]
    assert generator.coefficients(temperatures, values, 27, 2) == pytest.approx([1e-3, 2e-6, 0.0])
    assert generator.coefficients(temperatures, values, 27, 3) == pytest.approx([1e-3, 2e-6, 0.0], abs=1e-12)
    assert generator.coefficients(temperatures, values[::-1], 27, 2)[0] < 0


def test_parameter_set_fit_reproduces_its_blocks():
    generator = load("model_parameters")
    truth = replace(TYPICAL, VEB_BANDGAP_V=1.2, VEB_ETA=3.5, IREF_TC1=1e-3, IREF_TC2=0.0, IREF_TC3=1e-8,
                    UNIT_TC1=5e-4, UNIT_TC2=-1e-6, UNIT_TC3=0.0, CRAMP_TC1=0.0, COMPARATOR_TC1=1e-3,
                    COMPARATOR_TC2=0.0, COMPARATOR_TC3=0.0,
                    COMPARATOR_SLOPE_EXPONENT=0.5, RESET_TC1=0.0, RESET_TC2=0.0, WAKE_TC1=0.0)

    def blocks(t, word):
        law = model.laws(truth, t, word)
        bias = model.Bias(law["iref_na"], law["veb_v"], law["wake_us"], (0, 0.75), (1, 1), law["iramp_na"], 0.02)
        ramp = model.Ramp(law["cramp_pf"] - 0.02, law["comparator_ns"], law["reset_ns"], law["slope_v_per_us"], 0)
        return bias, ramp

    results = {t: blocks(t, generator.WORD) for t in generator.TEMPERATURES}
    extremes = {w: blocks(generator.NOMINAL_C, w) for w in (generator.LOW_WORD, generator.HIGH_WORD)}
    fitted, residuals, trim = generator.fit_set(results, extremes, 1.8)
    assert trim["k0"] == pytest.approx(truth.K0)
    assert fitted.VEB_BANDGAP_V == pytest.approx(1.2, abs=1e-6)
    assert fitted.VEB_ETA == pytest.approx(3.5, abs=1e-4)
    assert fitted.COMPARATOR_SLOPE_EXPONENT == pytest.approx(0.5)
    assert max(abs(r) for r in residuals.values()) < 1e-6
    assert trim["unsettled"] == []


def test_parameter_set_leaves_out_an_unsettled_reference():
    generator = load("model_parameters")
    good = model.Bias(100.0, 0.6, 40.0, (0, 0.75), (1, 1), 100.0, 0.02)
    late = replace(good, wake_us=99.0)
    assert generator.settled(good)
    assert not generator.settled(late)


# records
def test_records_conversion_matches_the_period(tmp_path):
    records = load("records", "model")
    (code, error), = records.convert([(TYPICAL, 27.0, 16)], tmp_path, "one")
    expected = model.laws(TYPICAL, 27.0, 16)["period_ns"] * 32 / 125
    assert not error
    assert abs(code - expected) <= 1


def test_records_spread_repeats_with_its_seed():
    records = load("records", "model")
    first = records.spread_parts(TYPICAL, 5, 3)
    assert first == records.spread_parts(TYPICAL, 5, 3)
    assert first != records.spread_parts(TYPICAL, 5, 4)


# blocks deck
def test_blocks_deck_reads_the_tap_before_the_ramp_runs():
    timing = model.blocks_timing()
    assert timing.enable_ns < timing.steps_ns < timing.sweep_start_ns < timing.sweep_end_ns < timing.release_ns
    body = model.blocks_body("* trim", 1.8)
    read = re.search(r"meas tran test_current avg i\(vtap\) from=(\S+)n to=(\S+)n", body)
    start, end = float(read.group(1)), float(read.group(2))
    level = model.TAP_LEVELS_V.index(model.TAP_HOLD_V)
    assert timing.steps_ns + level * model.TAP_HOLD_US * 1e3 < start < end < timing.sweep_start_ns
    assert f"vosc_en osc_en_source 0 pwl(0 0 {timing.release_ns:.3f}n" in body
