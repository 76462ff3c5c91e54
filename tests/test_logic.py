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


# synthesis
def test_yosys_reads_and_synthesises(tmp_path):
    # read the kit's cells as black boxes, so that the clock gate stays the kit's cell and no latch is inferred
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    script = (f"read_liberty -lib {liberty}; read_slang {bench.RTL[0]} --top girth_ctrl; synth -top girth_ctrl; "
              "check -assert; select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1; select -assert-none t:$*DLATCH*")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
