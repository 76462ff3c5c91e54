#!/usr/bin/env python3
# Model bench

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth import model  # noqa: E402
from girth.figures import FigureError  # noqa: E402
from girth.process import load_typical_code  # noqa: E402
from girth.oscillator import (first_period_prediction, oscillator_body, plain_body,  # noqa: E402
                              read_edges, simulate_read)
from girth.spice import BenchError, environment, trim_sources, write_deck  # noqa: E402
from girth.trim import K0, Characteristic, TrimError  # noqa: E402
from girth.window import WindowError  # noqa: E402

CHARACTERISTIC = ROOT / "girth" / "characteristic.json"
TYPICAL = ROOT / "model" / "girth_analog_tt.svh"
WORD = 16
# periods of the transistor and model windows after the first edge
PERIODS = 4


def oscillator_deck(workdir, temperature, vdd, characteristic, word):
    workdir.mkdir(exist_ok=True)
    name = f"oscillator_{temperature:g}c_w{word}"
    typical_27 = load_typical_code(CHARACTERISTIC)
    prediction_us, guard = first_period_prediction(characteristic, typical_27, temperature, word)
    body = oscillator_body(trim_sources(word), vdd=vdd, periods=PERIODS - 2, edges=PERIODS + 1,
                           edge_file=f"{name}.dat", delay=False, first_period_us=prediction_us,
                           prediction_guard=guard)
    return write_deck(workdir, name, temperature, body)


def transistor_period(deck, vdd, word, temperature):
    # write the plain deck only if the stepped read trips early, as one far from the prediction can
    def plain_deck():
        name = f"{deck.stem}_plain"
        body = plain_body(trim_sources(word), vdd=vdd, periods=PERIODS, edge_file=f"{name}.dat")
        return write_deck(deck.parent, name, temperature, body)

    deck = simulate_read(deck, "model", plain_deck)
    edges = read_edges(deck.with_suffix(".dat"), vdd)
    return model.edge_period(edges, PERIODS), edges


def blocks(workdir, temperature, vdd, word):
    workdir.mkdir(exist_ok=True)
    measured, charged = model.run_blocks(workdir, f"blocks_{temperature:g}c_w{word}", temperature,
                                         trim_sources(word), vdd)
    print(f"model: I_ref {measured.iref_na:.3f} nA, V_EB {measured.veb_v * 1e3:.2f} mV, "
          f"wake {measured.wake_us:.1f} us, tap current "
          + ", ".join(f"{i:.3f}" for i in measured.tap_currents_na)
          + f" nA at {', '.join(f'{v:g}' for v in measured.tap_levels_v)} V, "
          f"I_ramp {measured.iramp_na:.3f} nA, tap capacitance {measured.tap_cap_pf * 1e3:.2f} fF",
          flush=True)
    print(f"model: C_ramp {charged.cramp_pf:.4f} pF, slope {charged.slope_v_per_us * 1e3:.2f} mV/us, "
          f"t_c {charged.comparator_ns:.2f} ns, t_r {charged.reset_ns:.2f} ns, "
          f"ideal-current period {charged.period_ns:.2f} ns", flush=True)
    return measured, charged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", type=int, default=WORD, help="trim word of every run")
    word = parser.parse_args().word
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    characteristic = Characteristic.load(CHARACTERISTIC)
    typical = model.read_include(TYPICAL)
    print(f"model: {environment('SIGNOFF_CORNER')} at {temperature:g} degC, supply {vdd} V, "
          f"word {word}", flush=True)

    # Keep the oscillator and the blocks deck in folders of their own, because every deck
    # rewrites the includes beside it.
    oscillator = oscillator_deck(workdir / "oscillator", temperature, vdd, characteristic, word)

    # run the blocks deck beside the transistor oscillator
    with ThreadPoolExecutor(1) as pool:
        reference = pool.submit(transistor_period, oscillator, vdd, word, temperature)
        measured, charged = blocks(workdir / "blocks", temperature, vdd, word)
        period, _ = reference.result()
    print(f"model: transistor period {period * 1e9:.2f} ns over {PERIODS} periods", flush=True)

    # run the model with the extracted parameters
    parameters = model.bench_parameters(typical, temperature, measured, charged, word, K0)
    edges = model.run_model(parameters, temperature, word, workdir, edges=PERIODS + 1)
    model_period = model.edge_period(edges, PERIODS)
    expected = model.laws(parameters, temperature, word)["period_ns"] * 1e-9
    print(f"model: model period {model_period * 1e9:.2f} ns (equation {expected * 1e9:.2f} ns)",
          flush=True)

    # print the figures
    print(f"iref_na = {measured.iref_na:.4f}")
    print(f"iramp_na = {measured.iramp_na:.4f}")
    print(f"veb_mv = {measured.veb_v * 1e3:.3f}")
    print(f"c_ramp_pf = {parameters.CRAMP_PF:.5f}")
    print(f"c_tap_ff = {measured.tap_cap_pf * 1e3:.3f}")
    print(f"tc_ns = {charged.comparator_ns:.3f}")
    print(f"tr_ns = {charged.reset_ns:.3f}")
    print(f"td_ns = {charged.comparator_ns + charged.reset_ns:.3f}")
    print(f"wake_us = {measured.wake_us:.2f}")
    print(f"transistor_period_us = {period * 1e6:.6f}")
    print(f"model_period_us = {model_period * 1e6:.6f}")
    print(f"period_error_pct = {model.period_error_pct(model_period, period):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, model.ModelError, TrimError, WindowError, OSError,
            subprocess.SubprocessError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
