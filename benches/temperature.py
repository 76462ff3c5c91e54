#!/usr/bin/env python3
# Temperature bench

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth.figures import FigureError  # noqa: E402
from girth.oscillator import (SEQUENCE, first_period_prediction, oscillator_body,  # noqa: E402
                              plain_body, read_edges, simulate_read)
from girth.spice import BenchError, environment, trim_sources, write_deck  # noqa: E402
from girth.trim import Characteristic, TrimError, find_trim, read_temperature  # noqa: E402
from girth.window import TRIPS, WindowError, count_window  # noqa: E402

CHARACTERISTIC = ROOT / "girth" / "characteristic.json"
START_WORD = 16
TESTER_C = 27
CORNER_TEMPERATURES = (0, 27, 50, 70)
SAMPLE_TEMPERATURES = (0, 27, 70)
SWEEP_TEMPERATURES = tuple(range(0, 71, 10))
WHOLE_TEMPERATURES = (0,)
SHORT_PERIODS = 4
PARALLEL_RUNS = 2


@dataclass(frozen=True)
class Read:
    temperature: int
    word: int
    measured: int
    code: int
    error: bool
    exact: float
    short_exact: float


def read(workdir, temperature, word, measured, vdd, prediction, label="read"):
    """prediction is (first period in us, guard) for the deck's free steps up to the first edge."""
    name = f"{label}_{temperature}c_w{word}_{measured}p"
    first_period_us, guard = prediction
    body = oscillator_body(trim_sources(word), vdd=vdd, periods=max(measured - 2, 1),
                           edges=measured + 1, edge_file=f"{name}.dat", delay=False,
                           first_period_us=first_period_us, prediction_guard=guard)
    deck = write_deck(workdir, name, temperature, body)

    # write the plain deck only if the stepped read trips early
    def plain_deck():
        plain_name = f"{name}_plain"
        body = plain_body(trim_sources(word), vdd=vdd, periods=max(measured - 2, 1),
                          edge_file=f"{plain_name}.dat")
        return write_deck(workdir, plain_name, temperature, body)

    deck = simulate_read(deck, "temperature", plain_deck)
    edges = read_edges(deck.with_suffix(".dat"), vdd)

    # count the window as girth_ctrl would, and the short window from the same run
    count = count_window(edges, SEQUENCE, measured)
    short = count_window(edges, SEQUENCE, min(SHORT_PERIODS, measured))
    print(f"temperature: {temperature} degC word {word}, {measured} periods: code {count.code}"
          f"{' with error' if count.error else ''} ({count.exact:.2f} unrounded, "
          f"{short.exact:.2f} from {SHORT_PERIODS} periods)", flush=True)
    return Read(temperature, word, measured, count.code, count.error, count.exact, short.exact)


def periods_for(temperature, sample, tester=False):
    # A mismatch sample measures short windows only, and a corner keeps the whole window for
    # its trim read and its 0 degC read, which show how far the short window moves the code.
    if sample:
        return SHORT_PERIODS
    if tester or temperature in WHOLE_TEMPERATURES:
        return TRIPS
    return SHORT_PERIODS


def largest_error(readings):
    """Temperature whose reading is furthest off, and that signed error."""
    if not readings:
        raise FigureError("no reading to judge")
    worst = max(readings, key=lambda t: abs(readings[t] - t))
    return worst, readings[worst] - worst


def window_change(reads):
    """Largest change of the unrounded code from the short window to the whole window."""
    whole = [r for r in reads if r.measured == TRIPS]
    if not whole:
        raise FigureError("no whole-window read to compare the short window with")
    return max(abs(r.short_exact - r.exact) for r in whole)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="read 0 to 70 degC in 10 degC steps and print a table")
    sweep = parser.parse_args().sweep
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    characteristic = Characteristic.load(CHARACTERISTIC)
    where = f"sample seed {os.environ['SIGNOFF_SEED']}" if sample else environment("SIGNOFF_CORNER")
    print(f"temperature: {where}, supply {vdd} V", flush=True)

    # read at the tester temperature with the middle word and trim
    prediction = first_period_prediction(characteristic, TESTER_C)
    tester = read(workdir, TESTER_C, START_WORD, periods_for(TESTER_C, sample, tester=True), vdd,
                  prediction, label="trim")
    trim = find_trim(tester.code, START_WORD, TESTER_C, characteristic, error=tester.error)
    untrimmed = characteristic.temperature(tester.code)
    print(f"temperature: word {START_WORD} reads {tester.code} ({untrimmed:.2f} degC untrimmed), "
          f"trim word {trim.word}, residual {trim.residual:.2f}", flush=True)

    # read each temperature at the new word, two runs at a time at a corner and one at a time in
    # a sample, because signoff runs two samples side by side
    if sweep:
        temperatures = SWEEP_TEMPERATURES
    else:
        temperatures = SAMPLE_TEMPERATURES if sample else CORNER_TEMPERATURES
    with ThreadPoolExecutor(1 if sample else PARALLEL_RUNS) as pool:
        runs = {t: pool.submit(read, workdir, t, trim.word, periods_for(t, sample), vdd,
                               first_period_prediction(characteristic, t, trim))
                for t in temperatures}
        reads = {t: run.result() for t, run in runs.items()}

    # convert each code through the characteristic
    readings = {t: read_temperature(r.code, trim, characteristic, error=r.error)
                for t, r in reads.items()}
    worst, worst_error = largest_error(readings)

    if sweep:
        print(f"temperature: sweep at {where}, trim word {trim.word}")
        print("temperature:   degC   code   reading   error")
        for t in temperatures:
            print(f"temperature: {t:6d} {reads[t].code:6d} {readings[t]:9.2f} {readings[t] - t:+7.2f}")
        print(f"temperature: largest error {worst_error:+.2f} degC at {worst} degC")

    # print the figures
    print(f"word = {trim.word}")
    print(f"code_27c_word16 = {tester.code}")
    print(f"untrimmed_reading_c = {untrimmed:.3f}")
    for t in temperatures:
        print(f"code_{t}c = {reads[t].code}")
        print(f"reading_{t}c = {readings[t]:.3f}")
    if not sample:
        change = window_change([tester, *reads.values()])
        print(f"window_change_codes = {change:.3f}")
    print(f"worst_temperature_c = {worst}")
    print(f"error_c = {abs(worst_error):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, TrimError, WindowError, OSError,
            subprocess.SubprocessError) as problem:
        print(f"temperature: {problem}", file=sys.stderr)
        sys.exit(1)
