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
from girth.process import load_typical_code, read_process  # noqa: E402
from girth.spice import BenchError, environment, say, trim_sources, write_deck  # noqa: E402
from girth.trim import (RATED_C, Characteristic, TrimError, find_trim, ideal_word,  # noqa: E402
                        read_temperature)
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
    say(f"temperature: {temperature} degC word {word}, {measured} periods: code {count.code}"
        f"{' with error' if count.error else ''} ({count.exact:.2f} unrounded, "
        f"{short.exact:.2f} from {SHORT_PERIODS} periods)")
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


def temperature_list(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of temperatures: {text!r}") from None
    return [int(v) if v == int(v) else v for v in values]


class Reads:
    """Transistor reads of one part, each (temperature, word, periods) simulated once."""

    def __init__(self, workdir, vdd, characteristic, typical_27, sample):
        self.workdir = workdir
        self.vdd = vdd
        self.characteristic = characteristic
        self.typical_27 = typical_27
        self.sample = sample
        self.runs = {}
        # two runs at a time at a corner and one at a time in a sample, because signoff runs two
        # samples side by side
        self.pool = ThreadPoolExecutor(1 if sample else PARALLEL_RUNS)

    def start(self, temperature, word, tester=False, trim=None, label="read"):
        key = (temperature, word, periods_for(temperature, self.sample, tester))
        if key not in self.runs:
            prediction = first_period_prediction(self.characteristic, self.typical_27, temperature, word, trim)
            self.runs[key] = self.pool.submit(read, self.workdir, temperature, word, key[2], self.vdd,
                                              prediction, label)
        return self.runs[key]


def trim_part(reads, tester_c, characteristic, tester_window=None):
    """Read at the tester temperature with the middle word and trim; None where trim refuses."""
    tester = reads.start(tester_c, START_WORD, tester=True, label="trim").result()
    ideal = ideal_word(tester.code, START_WORD, tester_c, characteristic, tester.error, tester_window)
    untrimmed = characteristic.temperature(tester.code)
    say(f"temperature: tester at {tester_c} degC, word {START_WORD} reads {tester.code} "
        f"({untrimmed:.2f} degC untrimmed), ideal word {ideal:.2f}")
    try:
        trim = find_trim(tester.code, START_WORD, tester_c, characteristic, tester.error, tester_window)
    except TrimError as refusal:
        say(f"temperature: trim refused at {tester_c} degC: {refusal}")
        return tester, ideal, untrimmed, None
    say(f"temperature: trim word {trim.word}, residual {trim.residual:.2f}")
    return tester, ideal, untrimmed, trim


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="read 0 to 70 degC in 10 degC steps and print a table")
    parser.add_argument("--tester", type=float, default=TESTER_C,
                        help="tester temperature of the trim read, degC")
    parser.add_argument("--testers", type=temperature_list,
                        help="trim at each of these tester temperatures in turn, sharing reads")
    parser.add_argument("--trim-only", action="store_true",
                        help="only the trim read and its MIM index")
    args = parser.parse_args()
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    characteristic = Characteristic.load(CHARACTERISTIC)
    typical_27 = load_typical_code(CHARACTERISTIC)
    where = f"sample seed {os.environ['SIGNOFF_SEED']}" if sample else environment("SIGNOFF_CORNER")
    say(f"temperature: {where}, supply {vdd} V")
    reads = Reads(workdir, vdd, characteristic, typical_27, sample)
    testers = args.testers or [int(args.tester) if args.tester == int(args.tester) else args.tester]
    if args.sweep:
        temperatures = SWEEP_TEMPERATURES
    else:
        temperatures = SAMPLE_TEMPERATURES if sample else CORNER_TEMPERATURES

    # Trim at each tester temperature and start the reads that the trims need. A sweep of the
    # tester temperature characterises the tester window, so it trims over the whole rated range.
    sweep_window = (RATED_C[0], RATED_C[-1]) if len(testers) > 1 else None
    trims = {}
    for tester_c in testers:
        trims[tester_c] = trim_part(reads, tester_c, characteristic, sweep_window)
        trim = trims[tester_c][3]
        if args.trim_only or trim is None:
            continue
        for t in temperatures:
            reads.start(t, trim.word, trim=trim)

    # print the trim read's figures
    tester, ideal, untrimmed, trim = trims[testers[0]]
    say(f"code_{testers[0]}c_word16 = {tester.code}")
    say(f"untrimmed_reading_c = {untrimmed:.3f}")
    say(f"ideal_word = {ideal:.3f}")
    readout = read_process(tester.code, testers[0], characteristic, typical_27, error=tester.error)
    say(f"temperature: MIM index {readout.mim_index:+.2f} % ({readout.mim_class})")
    say(f"mim_index_pct = {readout.mim_index:.3f}")
    if len(testers) > 1:
        tester_window(testers, trims, temperatures, reads, characteristic)
        return
    if args.trim_only:
        return
    if trim is None:
        raise TrimError(f"no trim word at {testers[0]} degC")

    # convert each code through the characteristic
    runs = {t: reads.start(t, trim.word, trim=trim).result() for t in temperatures}
    readings = {t: read_temperature(r.code, trim, characteristic, error=r.error) for t, r in runs.items()}
    worst, worst_error = largest_error(readings)

    if args.sweep:
        say(f"temperature: sweep at {where}, trim word {trim.word}")
        say("temperature:   degC   code   reading   error")
        for t in temperatures:
            say(f"temperature: {t:6d} {runs[t].code:6d} {readings[t]:9.2f} {readings[t] - t:+7.2f}")
        say(f"temperature: largest error {worst_error:+.2f} degC at {worst} degC")

    # print the figures
    say(f"word = {trim.word}")
    for t in temperatures:
        say(f"code_{t}c = {runs[t].code}")
        say(f"reading_{t}c = {readings[t]:.3f}")
    if not sample:
        change = window_change([tester, *runs.values()])
        say(f"window_change_codes = {change:.3f}")
    say(f"worst_temperature_c = {worst}")
    say(f"error_c = {abs(worst_error):.3f}")


def tester_window(testers, trims, temperatures, reads, characteristic):
    """Largest error over the readings after a trim at each tester temperature."""
    errors = {}
    for tester_c in testers:
        trim = trims[tester_c][3]
        if trim is None:
            say(f"temperature: tester {tester_c} degC refused")
            say(f"refused_tester_{tester_c}c = 1")
            continue
        runs = {t: reads.start(t, trim.word, trim=trim).result() for t in temperatures}
        readings = {t: read_temperature(r.code, trim, characteristic, error=r.error) for t, r in runs.items()}
        worst, worst_error = largest_error(readings)
        errors[tester_c] = abs(worst_error)
        say(f"temperature: tester {tester_c} degC, word {trim.word}, largest error {worst_error:+.2f} "
            f"degC at {worst} degC")
        say(f"word_tester_{tester_c}c = {trim.word}")
        say(f"error_c_tester_{tester_c}c = {abs(worst_error):.3f}")
    if not errors:
        raise TrimError("every tester temperature was refused")
    say(f"error_c = {max(errors.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, TrimError, WindowError, OSError,
            subprocess.SubprocessError) as problem:
        print(f"temperature: {problem}", file=sys.stderr)
        sys.exit(1)
