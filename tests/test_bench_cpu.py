# Bench CPU sums

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bench_cpu  # noqa: E402

CASE = ROOT / "tests" / "cases" / "bench_cpu_samples.txt"


def test_known_sums():
    sums = bench_cpu.totals(bench_cpu.read_samples(CASE.read_text().splitlines()))
    assert sums == {"girth line": 85.0, "girth conversion": 30.0, "girth faults": 7.0,
                    "girth_core core_loop": 4.0, "other magic": 3.0}


def test_latest_sample_wins_in_either_order():
    lines = ["7 10 700000 ngspice -b build/signoff/girth/spec/wake/tt/run.sp",
             "7 40 650000 ngspice -b build/signoff/girth/spec/wake/tt/run.sp"]
    for order in (lines, lines[::-1]):
        latest = bench_cpu.read_samples(order)
        assert bench_cpu.totals(latest) == {"girth wake": 40.0}
        assert bench_cpu.peaks(latest) == {"girth wake": 700000}


def test_known_peaks():
    latest = bench_cpu.read_samples(CASE.read_text().splitlines())
    assert bench_cpu.peaks(latest) == {"girth line": 760000, "girth conversion": 900000, "girth faults": 710000,
                                       "girth_core core_loop": 730000, "other magic": 120000}


def test_largest_first():
    sums = bench_cpu.totals(bench_cpu.read_samples(CASE.read_text().splitlines()))
    assert list(sums)[0] == "girth line"


@pytest.mark.parametrize("lines", [[], ["garbage"], ["12 x 5 ngspice -b run.sp"], ["12 3 x ngspice -b run.sp"],
                                   ["12 3 ngspice"], ["x 3 5 ngspice"]])
def test_garbled_samples_fail(lines):
    with pytest.raises(bench_cpu.SampleError):
        bench_cpu.read_samples(lines)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench_cpu.main(["sum", str(tmp_path / "none.txt")])


def test_defunct_process_counts_once_under_its_command():
    lines = ["9 30 740000 ngspice -b build/signoff/girth/spec/line/tt/run.sp",
             "9 31 0 [ngspice] <defunct>"]
    for order in (lines, lines[::-1]):
        sums = bench_cpu.totals(bench_cpu.read_samples(order))
        assert sums == {"girth line": 31.0}
