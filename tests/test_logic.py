# Control logic tests

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ["phase", "watchdog", "normal", "stale", "clock"]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# Icarus cases
@pytest.mark.parametrize("case", CASES)
def test_testbench_case(case, tmp_path):
    text = bench.simulate(bench.BENCH, tmp_path, [f"+case={case}"])
    print(text)
    assert bench.read_figure(text, "checks") > 0
    assert bench.read_figure(text, "failures") == 0


def test_reset_leaves_no_unknown_output(tmp_path):
    text = bench.simulate(bench.RESET_BENCH, tmp_path)
    print(text)
    assert bench.read_figure(text, "unknown_outputs") == 0


# figure reading
def test_read_figure_takes_the_named_line():
    text = "checks = 37\nfailures = 2\nunknown_outputs = 0\n"
    assert bench.read_figure(text, "failures") == 2
    assert bench.read_figure(text, "checks") == 37


def test_read_figure_rejects_missing_and_garbled_lines():
    with pytest.raises(bench.BenchError):
        bench.read_figure("checks = 37\n", "failures")
    with pytest.raises(bench.BenchError):
        bench.read_figure("failures = two\n", "failures")
    with pytest.raises(bench.BenchError):
        bench.read_figure("failures = 0\nfailures = 1\n", "failures")


def test_simulate_fails_on_a_broken_bench(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin undeclared = 1; end endmodule\n")
    with pytest.raises(bench.BenchError):
        bench.simulate(broken, tmp_path)


def test_model_bench_fails_without_the_model(tmp_path):
    missing = tmp_path / "model" / "girth_analog.sv"
    with pytest.raises(bench.BenchError, match="girth_analog.sv is missing"):
        bench.run_checks(bench.MODEL_BENCH, tmp_path, "bench around the model", models=[missing])


# check counting
def write_bench(path, lines):
    body = "".join(f'        $display("{line}");\n' for line in lines)
    path.write_text(f"module printed_tb;\n    initial begin\n{body}        $finish;\n    end\nendmodule\n")
    return path


def test_run_checks_returns_the_failures(tmp_path):
    printed = write_bench(tmp_path / "printed_tb.sv",
                          ["  check one: ok", "  check two: FAILED", "checks = 3", "failures = 1"])
    assert bench.run_checks(printed, tmp_path, "printed bench") == 1


def test_run_checks_rejects_a_bench_without_checks(tmp_path):
    printed = write_bench(tmp_path / "printed_tb.sv", ["checks = 0", "failures = 0"])
    with pytest.raises(bench.BenchError, match="no check"):
        bench.run_checks(printed, tmp_path, "printed bench")


def test_run_checks_rejects_a_bench_without_failures(tmp_path):
    printed = write_bench(tmp_path / "printed_tb.sv", ["checks = 4", "failures: 0"])
    with pytest.raises(bench.BenchError):
        bench.run_checks(printed, tmp_path, "printed bench")


# synthesis
def test_yosys_reads_and_synthesises(tmp_path):
    # read the kit's cells as black boxes, so that the clock gate stays the kit's cell and no latch is inferred
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    script = (f"read_liberty -lib {liberty}; read_slang {bench.RTL[0]} --top girth_ctrl; synth -top girth_ctrl; "
              "check -assert; select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1; select -assert-none t:$*DLATCH*")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
