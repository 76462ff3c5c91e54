#!/usr/bin/env python3
# Model records

import argparse
import datetime
import json
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth import model  # noqa: E402
from girth.spice import CONTROL_SOURCES  # noqa: E402
from girth.trim import Characteristic, TrimError, find_trim, read_temperature  # noqa: E402

RTL = CONTROL_SOURCES
SETS = ROOT / "model" / "corners"
CHARACTERISTIC = ROOT / "girth" / "characteristic.json"
CORNERS = ("tt_027C_1v80", "ss_000C_1v62", "ff_070C_1v98")
START_WORD = 16
TESTER_C = 27.0
SWEEP_C = tuple(range(-40, 126, 5))
RATED_C = (0, 10, 20, 27, 30, 40, 50, 60, 70)
PARTS = 50
SEED = 2026

# Spread of parts: each part scales the unit ramp current, the ramp capacitance and the
# comparator delay by independent normal factors, shifts V_EB, and tilts the unit current's
# temperature coefficient, which the one-point trim can't remove. The 3.5 % of the unit current
# stands for the 20 mismatch samples of the temperature row, whose MIM index had a sigma of 3.63 %
# in their word-16 reads at 15 degC (make tester-window, 2026-12-25).
SPREAD = {"UNIT_NA": 0.035, "CRAMP_PF": 0.01, "COMPARATOR_NS": 0.05}
VEB_SIGMA_V = 0.002
UNIT_TILT_SIGMA_PER_K = 1e-4

# conversion testbench: the 8 MHz clock of the conversion deck, a start edge, and one girth_ctrl
# with its own model for every case
BENCH = """// GIRTH model conversions
`timescale 1ns/1fs

module girth_records;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    initial begin
        #138.5;
        forever #62.5 clk = ~clk;
    end

    initial begin
        #500 rst_n = 1'b1;
        #531 start = 1'b1;
        #2000 start = 1'b0;
        #700000;
        $display("records timed out");
        $finish;
    end
{cases}
    initial begin
        wait ({all_done});
{prints}
        $finish;
    end
endmodule
"""

CASE = """
    wire en_{i}, osc_en_{i}, osc_{i}, busy_{i}, done_{i}, error_{i};
    wire [12:0] code_{i};
    girth_analog #(
        .TEMPERATURE_C({temperature!r}),
{overrides}
    ) model_{i} (
        .vdda(1'b1), .vssa(1'b0), .en(en_{i}), .osc_en(osc_en_{i}),
        .trim0(1'b{b0}), .trim1(1'b{b1}), .trim2(1'b{b2}), .trim3(1'b{b3}), .trim4(1'b{b4}),
        .osc(osc_{i})
    );
    girth_ctrl ctrl_{i} (
        .clk(clk), .rst_n(rst_n), .start(start), .osc(osc_{i}), .en(en_{i}), .osc_en(osc_en_{i}),
        .code(code_{i}), .busy(busy_{i}), .done(done_{i}), .error(error_{i})
    );
"""


def load_set(corner):
    path = SETS / f"{corner}.json"
    try:
        data = json.loads(path.read_text())
        return model.Parameters.from_dict(data["parameters"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise model.ModelError(f"cannot read the model set {path}: {error}") from error


def convert(cases, workdir, name):
    """Code and error of one conversion for each (parameters, temperature, word) case, from
    girth_ctrl and the model in Icarus."""
    if not cases:
        raise model.ModelError("no conversion to run")
    workdir.mkdir(parents=True, exist_ok=True)
    text = []
    for i, (parameters, temperature, word) in enumerate(cases):
        model.check_word(word)
        bits = {f"b{k}": (word >> k) & 1 for k in range(5)}
        text.append(CASE.format(i=i, temperature=float(temperature), overrides=model.overrides(parameters),
                                **bits))
    prints = "\n".join(f'        $display("case {i} code %0d error %b", code_{i}, error_{i});'
                       for i in range(len(cases)))
    bench = workdir / f"{name}.sv"
    bench.write_text(BENCH.format(cases="".join(text), all_done=" && ".join(f"done_{i}" for i in range(len(cases))),
                                  prints=prints))
    image = workdir / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", f"-I{model.MODEL.parent}", "-s", "girth_records", "-o", str(image),
                            *map(str, RTL), str(model.MODEL), str(bench)], capture_output=True, text=True)
    if built.returncode != 0:
        raise model.ModelError(f"iverilog failed on {bench.name}:\n{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=3600)
    found = dict()
    for line in run.stdout.splitlines():
        match = re.match(r"^case (\d+) code (\d+) error ([01])$", line)
        if match:
            found[int(match.group(1))] = (int(match.group(2)), match.group(3) == "1")
    if run.returncode != 0 or len(found) != len(cases) or "timed out" in run.stdout:
        raise model.ModelError(f"vvp gave {len(found)} of {len(cases)} codes for {bench.name}:\n{run.stdout[-2000:]}")
    return [found[i] for i in range(len(cases))]


def trimmed_reads(parts, temperatures, characteristic, workdir, name):
    """Trim each part at TESTER_C from a read at START_WORD, then read it at temperatures.
    Returns, for each part, (trim or the reason it failed, {temperature: (code, error, reading)})."""
    first = convert([(p, TESTER_C, START_WORD) for p in parts], workdir, f"{name}_trim")
    trims = []
    for (code, error) in first:
        try:
            trims.append(find_trim(code, START_WORD, TESTER_C, characteristic, error=error))
        except TrimError as problem:
            trims.append(problem)
    cases, owners = [], []
    for index, (part, trim) in enumerate(zip(parts, trims)):
        if isinstance(trim, TrimError):
            continue
        for t in temperatures:
            cases.append((part, t, trim.word))
            owners.append((index, t))
    results = [(trim, {}) for trim in trims]
    if cases:
        for (index, t), (code, error) in zip(owners, convert(cases, workdir, f"{name}_read")):
            try:
                reading = read_temperature(code, results[index][0], characteristic, error=error)
            except TrimError:
                reading = None
            results[index][1][t] = (code, error, reading)
    return first, results


def spread_parts(typical, count, seed):
    generator = np.random.default_rng(seed)
    parts = []
    for _ in range(count):
        changes = {name: getattr(typical, name) * (1 + generator.normal(0, sigma)) for name, sigma in SPREAD.items()}
        changes["VEB_V"] = typical.VEB_V + generator.normal(0, VEB_SIGMA_V)
        changes["UNIT_TC1"] = typical.UNIT_TC1 + generator.normal(0, UNIT_TILT_SIGMA_PER_K)
        parts.append(replace(typical, **changes))
    return parts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "model-records.txt"))
    parser.add_argument("--parts", type=int, default=PARTS)
    arguments = parser.parse_args()
    workdir = ROOT / "build" / "model-records"
    characteristic = Characteristic.load(CHARACTERISTIC)
    lines = []
    failures = []

    def report(text=""):
        print(text, flush=True)
        lines.append(text)

    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    report(f"GIRTH model records, {datetime.date.today().isoformat()}, commit {commit}, "
           f"make model-records (model/records.py)")
    report("Every code comes from girth_ctrl and the real-number model in Icarus, with the parameter sets "
           "of model/corners.")

    sets = {corner: load_set(corner) for corner in CORNERS}

    # code over temperature after the 27 degC trim
    for corner, parameters in sets.items():
        report("")
        report(f"code over -40 to 125 degC, {corner}, trimmed at {TESTER_C:g} degC from word {START_WORD}")
        first, results = trimmed_reads([parameters], SWEEP_C, characteristic, workdir, f"sweep_{corner}")
        trim, reads = results[0]
        if isinstance(trim, TrimError):
            report(f"  trim FAILED: {trim}")
            failures.append(f"{corner} sweep trim")
            continue
        report(f"  word {START_WORD} reads {first[0][0]}, trim word {trim.word}, residual {trim.residual:+.2f}")
        report("   degC   code  error  reading  reading error")
        codes = []
        for t in SWEEP_C:
            code, error, reading = reads[t]
            codes.append(code)
            shown = "  outside the characteristic" if reading is None else f"{reading:8.2f}  {reading - t:+6.2f}"
            report(f"  {t:5d} {code:6d}  {int(error):5d}  {shown}")
        monotonic = all(b < a for a, b in zip(codes, codes[1:]))
        rated = [abs(reads[t][2] - t) for t in SWEEP_C if 0 <= t <= 70 and reads[t][2] is not None]
        report(f"  code falls monotonically: {'yes' if monotonic else 'NO'}; largest error 0 to 70 degC "
               f"{max(rated):.2f} degC")
        if not monotonic:
            failures.append(f"{corner} code not monotonic")

    # every trim word at the tester temperature
    for corner, parameters in sets.items():
        report("")
        report(f"code at {TESTER_C:g} degC for each trim word, {corner}")
        words = list(range(32))
        results = convert([(parameters, TESTER_C, w) for w in words], workdir, f"words_{corner}")
        codes = [c for c, _ in results]
        steps = np.diff(codes) / np.array(codes[:-1]) * 100
        for row in range(0, 32, 8):
            report("  " + "  ".join(f"w{w:02d} {codes[w]:5d}{'E' if results[w][1] else ''}" for w in words[row:row + 8]))
        falls = all(b < a for a, b in zip(codes, codes[1:]))
        report(f"  code falls with every word: {'yes' if falls else 'NO'}; steps {steps.min():.2f} to "
               f"{steps.max():.2f} %; range {codes[0] / codes[START_WORD] * 100 - 100:+.1f} to "
               f"{codes[31] / codes[START_WORD] * 100 - 100:+.1f} % about word {START_WORD}")
        if not falls:
            failures.append(f"{corner} word codes not monotonic")

    # trim procedure over a spread of parts
    report("")
    report(f"trim procedure over {arguments.parts} parts at each corner, seed {SEED}: each part scales "
           + ", ".join(f"{name} by a normal factor of sigma {sigma * 100:g} %" for name, sigma in SPREAD.items())
           + f", shifts VEB_V by sigma {VEB_SIGMA_V * 1e3:g} mV and adds sigma {UNIT_TILT_SIGMA_PER_K:g} /K to UNIT_TC1")
    for corner, parameters in sets.items():
        parts = spread_parts(parameters, arguments.parts, SEED)
        first, results = trimmed_reads(parts, RATED_C, characteristic, workdir, f"parts_{corner}")
        errors, words, refused = [], [], 0
        for trim, reads in results:
            if isinstance(trim, TrimError):
                refused += 1
                continue
            words.append(trim.word)
            part_errors = [abs(r - t) if r is not None else float("inf") for t, (_, _, r) in reads.items()]
            errors.append(max(part_errors))
        target = characteristic.code(TESTER_C)
        untrimmed = [(c / target - 1) * 100 for c, _ in first]
        errors = np.array(errors)
        report(f"  {corner}: untrimmed code at {TESTER_C:g} degC, word {START_WORD}, {min(untrimmed):+.1f} to "
               f"{max(untrimmed):+.1f} % off the target; "
               f"trim words {min(words)} to {max(words)}; {refused} refused by the procedure; "
               f"worst error 0 to 70 degC {errors.max():.2f} degC, mean {errors.mean():.2f}, "
               f"{int((errors > 3.0).sum())} parts above 3.0 degC, {int((errors > 2.0).sum())} above 2.0 degC")
        if refused or (errors > 3.0).any():
            failures.append(f"{corner} parts: {refused} refused, {int((errors > 3.0).sum())} above 3.0 degC")

    report("")
    report("failures: " + ("; ".join(failures) if failures else "none"))
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"records: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, TrimError, OSError, subprocess.SubprocessError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        sys.exit(1)
