#!/usr/bin/env python3
# Oscillator step control check

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth.figures import FigureError, period_code, read_figures  # noqa: E402
from girth.oscillator import oscillator_body, plain_body  # noqa: E402
from girth.spice import BenchError, environment, trim_sources, write_deck  # noqa: E402

WORD = 16
# 0.01 % of the period, 0.2 code at 2048
LIMIT_PERCENT = 0.01


def run(deck):
    """ngspice on one deck, with the CPU seconds of that process alone."""
    print(f"oscillator_step: running {deck.name}", flush=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return read_figures(text, ["period_us"])["period_us"], usage.ru_utime + usage.ru_stime


def compare(plain_us, stepped_us):
    """Period change of the stepped deck against the plain one, in percent and in codes."""
    for value in (plain_us, stepped_us):
        period_code(value * 1e-6)
    change = (stepped_us - plain_us) / plain_us * 100
    return change, period_code(stepped_us * 1e-6) - period_code(plain_us * 1e-6)


def main():
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    trim = trim_sources(WORD)
    decks = {
        "plain": write_deck(workdir, "oscillator_plain", temperature, plain_body(trim, vdd=vdd)),
        "stepped": write_deck(workdir, "oscillator_stepped", temperature,
                              oscillator_body(trim, vdd=vdd, delay=False)),
    }

    # run both decks side by side
    with ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(run, deck) for name, deck in decks.items()}
        results = {name: job.result() for name, job in runs.items()}

    # compare the periods
    (plain, plain_cpu), (stepped, stepped_cpu) = results["plain"], results["stepped"]
    change, codes = compare(plain, stepped)
    print(f"period_plain_us = {plain:.6f}")
    print(f"period_stepped_us = {stepped:.6f}")
    print(f"period_change_percent = {change:.5f}")
    print(f"period_change_codes = {codes:.4f}")
    print(f"cpu_plain_s = {plain_cpu:.1f}")
    print(f"cpu_stepped_s = {stepped_cpu:.1f}")
    if abs(change) >= LIMIT_PERCENT:
        raise FigureError(f"the stepped period is {change:+.4f} % off the plain deck's")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, OSError, subprocess.SubprocessError) as problem:
        print(f"oscillator_step: {problem}", file=sys.stderr)
        sys.exit(1)
