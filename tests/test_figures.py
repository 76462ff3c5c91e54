# Figure reading tests

import pytest

from girth.figures import FigureError, period_code, read_figures, summarise_conversions


def test_reads_known_figures():
    text = "ngspice noise\ncode = 2048\ntime_us = 3.6512e+02\nother = 1\n"
    assert read_figures(text, ["code", "time_us"]) == {"code": 2048.0, "time_us": 365.12}


def test_same_figure_twice_is_accepted_when_equal():
    assert read_figures("code = 5\ncode = 5.0\n", ["code"]) == {"code": 5.0}


@pytest.mark.parametrize("text", [
    "", "code = \n", "code = nan\n", "code = 12 at=3\n", "code = 2048\ncode = 2047\n", "cod = 2048\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(FigureError):
        read_figures(text, ["code"])


def run(code, time_us):
    return {"code": code, "time_us": time_us}


def test_summary_known_answer():
    summary = summarise_conversions({0: run(2300, 400.0), 27: run(2048, 370.0), 70: run(1660, 330.0)})
    assert summary == {"time_us": 400.0, "monotonic": 1, "code_0c": 2300, "code_27c": 2048, "code_70c": 1660}


def test_summary_takes_worst_time_in_either_order():
    assert summarise_conversions({0: run(3, 10.0), 27: run(2, 20.0), 70: run(1, 30.0)})["time_us"] == 30.0
    assert summarise_conversions({0: run(3, 30.0), 27: run(2, 20.0), 70: run(1, 10.0)})["time_us"] == 30.0


def test_summary_flags_codes_out_of_order():
    assert summarise_conversions({0: run(2048, 1.0), 27: run(2300, 1.0), 70: run(1660, 1.0)})["monotonic"] == 0
    assert summarise_conversions({0: run(2300, 1.0), 27: run(1660, 1.0), 70: run(2048, 1.0)})["monotonic"] == 0
    assert summarise_conversions({0: run(2048, 1.0), 27: run(2048, 1.0), 70: run(1660, 1.0)})["monotonic"] == 0


def test_summary_error_read_is_not_monotonic():
    results = {0: run(2300, 1.0), 27: run(2048, 1.0), 70: run(1660, 1.0)}
    results[70]["error"] = 1
    assert summarise_conversions(results)["monotonic"] == 0


def test_summary_missing_temperature_fails():
    with pytest.raises(FigureError):
        summarise_conversions({0: run(2300, 1.0), 27: run(2048, 1.0)})


def test_period_code_known_answer():
    assert period_code(8e-6) == pytest.approx(2048.0)
    assert period_code(4e-6) == pytest.approx(1024.0)


@pytest.mark.parametrize("period", [0.0, -8e-6, float("nan"), float("inf")])
def test_period_code_rejects_bad_period(period):
    with pytest.raises(FigureError):
        period_code(period)
