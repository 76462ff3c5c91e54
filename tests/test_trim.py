# Trim procedure tests

import math
from pathlib import Path

import pytest

from girth.trim import (K0, Characteristic, Trim, TrimError, code_at_word, find_trim,
                        read_temperature)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def line():
    return Characteristic.load(CASES / "characteristic_linear.json")


def chip_code(scale, word, offset=40.0):
    return round(scale / (K0 + word) + offset)


# known answers
def test_characteristic_known_points(line):
    assert line.code(27.0) == pytest.approx(2048.0)
    assert line.code(0.0) == pytest.approx(2291.0)
    assert line.temperature(2048.0) == pytest.approx(27.0, abs=1e-4)
    assert line.temperature(1418.0) == pytest.approx(97.0, abs=1e-4)


def test_trim_lands_on_known_word(line):
    # a chip whose charging term is set so that word 20 gives the target exactly
    scale = (2048.0 - 40.0) * (K0 + 20)
    code = chip_code(scale, 16)
    trim = find_trim(code, 16, 27.0, line)
    assert trim.word == 20
    assert abs(trim.residual) < 1.0
    assert trim.target == pytest.approx(2048.0)


def test_trim_moves_word_the_right_way(line):
    # a slow chip (large code) needs more current, so a larger word
    slow = find_trim(2300, 16, 27.0, line)
    fast = find_trim(1850, 16, 27.0, line)
    assert slow.word > 16 > fast.word


def test_delay_term_is_not_scaled():
    # with b = 300 a read of 2500 at word 10 needs word 24; scaling the whole code would give 22
    line = Characteristic((-9.0, 2291.0), 300.0)
    trim = find_trim(2500, 10, 27.0, line)
    whole = round(2500 * (K0 + 10) / 2048.0 - K0)
    assert trim.word == round((2500 - 300.0) * (K0 + 10) / (2048.0 - 300.0) - K0)
    assert trim.word - whole >= 2
    assert trim.residual == pytest.approx(code_at_word(2500, 10, trim.word, 300.0) - 2048.0)


def test_residual_sign(line):
    trim = find_trim(2300, 16, 27.0, line)
    expected = code_at_word(2300, 16, trim.word, 40.0) - 2048.0
    assert trim.residual == pytest.approx(expected)
    assert math.copysign(1.0, trim.residual) == math.copysign(1.0, expected)


def test_reading_at_trim_point_gives_tester_temperature(line):
    for code, tester in ((2300, 27.0), (1850, 27.0), (2100, 20.0)):
        trim = find_trim(code, 16, tester, line)
        new_code = round(code_at_word(code, 16, trim.word, 40.0))
        assert read_temperature(new_code, trim, line) == pytest.approx(tester, abs=0.15)


def test_reading_corrects_residual_both_ways(line):
    high = Trim(word=16, residual=+20.0, target=2048.0)
    low = Trim(word=16, residual=-20.0, target=2048.0)
    assert read_temperature(2068, high, line) == pytest.approx(27.0, abs=1e-3)
    assert read_temperature(2028, low, line) == pytest.approx(27.0, abs=1e-3)
    assert read_temperature(2048, high, line) > 27.0 > read_temperature(2048, low, line)


# nearer word, both orders
def test_nearer_word_is_taken_either_side(line):
    scale_low = (2048.0 - 40.0) * (K0 + 20.2)
    scale_high = (2048.0 - 40.0) * (K0 + 19.8)
    assert find_trim(chip_code(scale_low, 16), 16, 27.0, line).word == 20
    assert find_trim(chip_code(scale_high, 16), 16, 27.0, line).word == 20
    scale_mid_low = (2048.0 - 40.0) * (K0 + 20.7)
    scale_mid_high = (2048.0 - 40.0) * (K0 + 19.3)
    assert find_trim(chip_code(scale_mid_low, 16), 16, 27.0, line).word == 21
    assert find_trim(chip_code(scale_mid_high, 16), 16, 27.0, line).word == 19


# garbled input
@pytest.mark.parametrize("code", [8191, 1023, 0, -5, 2048.5, float("nan"), float("inf"), "2048", None, True])
def test_bad_code_fails(line, code):
    with pytest.raises(TrimError):
        find_trim(code, 16, 27.0, line)


@pytest.mark.parametrize("word", [-1, 32, 3.5, "16", None, float("nan")])
def test_bad_word_fails(line, word):
    with pytest.raises(TrimError):
        find_trim(2048, word, 27.0, line)


@pytest.mark.parametrize("temperature", [300.15, -10.0, 71.0, float("nan"), "27", None])
def test_bad_temperature_fails(line, temperature):
    with pytest.raises(TrimError):
        find_trim(2048, 16, temperature, line)


def test_error_read_fails(line):
    with pytest.raises(TrimError):
        find_trim(2048, 16, 27.0, line, error=True)
    trim = find_trim(2048, 16, 27.0, line)
    with pytest.raises(TrimError):
        read_temperature(2048, trim, line, error=True)


def test_word_out_of_range_fails(line):
    # far too slow and far too fast for the trim range
    with pytest.raises(TrimError):
        find_trim(4000, 16, 27.0, line)
    with pytest.raises(TrimError):
        find_trim(1100, 16, 27.0, line)


def test_non_positive_denominator_fails(line):
    broken = Trim(word=16, residual=-2048.0, target=2048.0)
    with pytest.raises(TrimError):
        read_temperature(2048, broken, line)


def test_reading_off_characteristic_fails(line):
    trim = find_trim(2048, 16, 27.0, line)
    with pytest.raises(TrimError):
        read_temperature(8190, trim, line)


@pytest.mark.parametrize("name", ["characteristic_garbled.json", "characteristic_no_offset.json", "absent.json"])
def test_bad_characteristic_file_fails(name):
    with pytest.raises(TrimError):
        Characteristic.load(CASES / name)
