#!/usr/bin/env python3
# girth_ctrl logic bench

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth.spice import CONTROL_SOURCES, BenchError  # noqa: E402

RTL = CONTROL_SOURCES
BENCH = ROOT / "tests" / "logic" / "girth_ctrl_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "girth_ctrl_reset_tb.sv"
MODEL = ROOT / "model" / "girth_analog.sv"
MODEL_BENCH = ROOT / "tests" / "logic" / "girth_model_tb.sv"


def read_figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def simulate(bench, workdir, plusargs=(), models=()):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / (Path(bench).stem + ".vvp")

    # compile the design with its bench, and any model with its include files beside it
    for model in models:
        if not Path(model).is_file():
            raise BenchError(f"{os.path.relpath(model, ROOT)} is missing, so {Path(bench).name} can't run")
    includes = [f"-I{BENCH.parent}"] + [f"-I{Path(model).parent}" for model in models]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", *includes, "-o", str(image), *map(str, RTL),
                            *map(str, models), str(bench)],
                           capture_output=True, text=True, cwd=ROOT)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {Path(bench).name}:\n{built.stderr}")

    # run it to its $finish
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         timeout=600)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"vvp did not finish {Path(bench).name}:\n{run.stdout}\n{run.stderr}")
    return run.stdout


def run_checks(bench, workdir, title, models=()):
    print(f"logic: running the {title}", flush=True)
    text = simulate(bench, workdir, models=models)
    (workdir / (Path(bench).stem + ".log")).write_text(text)
    checks = read_figure(text, "checks")
    failures = read_figure(text, "failures")
    if checks == 0:
        raise BenchError(f"the {title} ran no check")
    for line in text.splitlines():
        if "FAILED" in line:
            print(f"logic: {line.strip()}")
    print(f"logic: {checks} checks, {failures} failed", flush=True)
    return failures


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

    # run the testbench around the stand-in oscillator
    rtl_failures = run_checks(BENCH, workdir, "girth_ctrl testbench around a stand-in oscillator")

    # run the reset test
    print("logic: running the reset test", flush=True)
    text = simulate(RESET_BENCH, workdir)
    (workdir / "girth_ctrl_reset_tb.log").write_text(text)
    unknown = read_figure(text, "unknown_outputs")

    # run the testbench around the model at 0, 27 and 70 degC
    failures = run_checks(MODEL_BENCH, workdir, "girth_ctrl testbench around girth_analog",
                          models=[MODEL])

    print(f"failures = {failures}")
    print(f"rtl_failures = {rtl_failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        sys.exit(1)
