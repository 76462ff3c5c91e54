# Datasheet plot readers

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402

RUN = ROOT / "tests" / "cases" / "datasheet_run"


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_corner_supply():
    assert datasheet_plots.corner_supply("tt_027C_1v80") == pytest.approx(1.80)
    assert datasheet_plots.corner_supply("ss_000C_1v62") == pytest.approx(1.62)
    with pytest.raises(PlotError):
        datasheet_plots.corner_supply("nokit_027C_1v80")


def test_temperature_known_answer():
    corners, samples = datasheet_plots.read_temperature(RUN)
    assert corners["tt_027C_1v80"]["word"] == 19
    assert corners["tt_027C_1v80"]["codes"] == [2320, 2053, 1839, 1665]
    assert corners["ss_000C_1v62"]["readings"][3] == pytest.approx(70.2)
    assert sorted(samples) == [1, 2]
    assert samples[2] == pytest.approx([0.5, 26.8, 68.0])


def test_line_known_answer():
    periods = datasheet_plots.read_line(RUN)
    assert periods["tt_027C_1v80"] == pytest.approx({1.62: 8.0, 1.80: 8.005, 1.98: 8.01})
    assert periods["ff_070C_1v98"][1.98] == pytest.approx(10.01)


def test_wake_known_answer():
    time, ipnp, icomp, iramp = datasheet_plots.read_wake(RUN / "spec/wake/tt_027C_1v80/wake_currents.dat")
    assert time[-1] == pytest.approx(3e-6)
    assert ipnp[-1] == pytest.approx(3e-8)
    assert icomp[-1] == pytest.approx(6e-8)
    assert iramp[-1] == pytest.approx(9e-8)


def test_garbled_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec/temperature/ff_070C_1v98/command.log"
    log.write_text(log.read_text().replace("code_50c = 1845", "code_50c = 18x5"))
    with pytest.raises(PlotError, match="has no number"):
        datasheet_plots.read_temperature(run)


def test_missing_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec/line/ss_000C_1v62/run.log"
    log.write_text(log.read_text().replace("period_198_us", "period_199_us"))
    with pytest.raises(PlotError, match="period_198_us"):
        datasheet_plots.read_line(run)


def test_missing_corner_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec/temperature/ss_000C_1v62")
    with pytest.raises(PlotError, match="no such log"):
        datasheet_plots.read_temperature(run)


def test_no_samples_fails(tmp_path):
    run = copy_run(tmp_path)
    for folder in (run / "spec/temperature").glob("*_sample_*"):
        shutil.rmtree(folder)
    with pytest.raises(PlotError, match="no mismatch samples"):
        datasheet_plots.read_temperature(run)


def test_wake_garbled_fails(tmp_path):
    path = tmp_path / "wake_currents.dat"
    path.write_text("0 1 0 2 0\n1e-6 1 1e-6 2 1e-6\n")
    with pytest.raises(PlotError, match="six columns"):
        datasheet_plots.read_wake(path)
    path.write_text("0 1 0 2 0 3\n0 1 0 2 0 3\n")
    with pytest.raises(PlotError, match="does not rise"):
        datasheet_plots.read_wake(path)
    with pytest.raises(PlotError, match="no such file"):
        datasheet_plots.read_wake(tmp_path / "none.dat")


def test_plots_written(tmp_path):
    datasheet_plots.plot_all(RUN, tmp_path)
    for name in ("code_temperature", "error_temperature", "period_supply", "wake"):
        assert (tmp_path / f"{name}.png").stat().st_size > 1000
