# Trim procedure tests

import math
from pathlib import Path

import pytest

from girth.trim import (CODE_MAX, CODE_MIN, CONVERSION_CODE_MAX, END_WORD_LIMIT_C, K0, TESTER_MAX_C, TESTER_MIN_C,
                        Characteristic, Trim, TrimError, code_at_word, find_trim, read_temperature)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def line():
    return Characteristic.load(CASES / "characteristic_linear.json")


def chip_code(scale, word, offset=40.0):
    return round(scale / (K0 + word) + offset)


def follower_code(line, code, word, tester, new_word, temperature):
    # code at another word and temperature of a part that follows the line and read code at the tester
    offset = line.offset_codes
    charging = (code - offset) * (K0 + word) / (K0 + new_word)
    return charging * (line.code(temperature) - offset) / (line.code(tester) - offset) + offset


def end_word_reading_error(line, code, word, tester, end):
    # convert unrounded codes over 0 to 70 degC with the end word's residual
    target = line.code(tester)
    gain = target / follower_code(line, code, word, tester, end, tester)
    return max(abs(line.temperature(follower_code(line, code, word, tester, end, t) * gain) - t)
               for t in range(0, 71))


def end_word_edge(line, word, tester, end, inside, beyond):
    # bisect on whole tester codes for the last one whose end word stays within the bound
    assert end_word_reading_error(line, inside, word, tester, end) <= END_WORD_LIMIT_C
    assert end_word_reading_error(line, beyond, word, tester, end) > END_WORD_LIMIT_C
    while abs(beyond - inside) > 1:
        middle = (inside + beyond) // 2
        if end_word_reading_error(line, middle, word, tester, end) <= END_WORD_LIMIT_C:
            inside = middle
        else:
            beyond = middle
    return inside, beyond


def worst_reading(line, code, word, tester, trim):
    # read whole codes of the part at the trim word through read_temperature
    codes = {t: round(follower_code(line, code, word, tester, trim.word, t)) for t in range(0, 71)}
    return max(abs(read_temperature(c, trim, line) - t) for t, c in codes.items())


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
    with pytest.raises(TrimError, match="degC off|outside 1024"):
        find_trim(4000, 16, 27.0, line)
    with pytest.raises(TrimError, match="degC off|outside 1024"):
        find_trim(1100, 16, 27.0, line)


# end word
def test_in_range_ideal_word_keeps_nearer_word(line):
    for ideal, expected in ((0.3, 0), (15.6, 16), (30.3, 30), (30.7, 31)):
        code = chip_code((2048.0 - 40.0) * (K0 + ideal), 16)
        trim = find_trim(code, 16, 27.0, line)
        step = code_at_word(code, 16, expected, 40.0) - code_at_word(code, 16, expected + 1, 40.0)
        print(f"ideal word {ideal}: code {code}, word {trim.word}, residual {trim.residual:+.2f}")
        assert trim.word == expected
        assert trim.residual == pytest.approx(code_at_word(code, 16, expected, 40.0) - 2048.0)
        assert abs(trim.residual) < step / 2


@pytest.mark.parametrize("end, inside, beyond", [
    (31, chip_code((2048.0 - 40.0) * (K0 + 32), 16), 4000),
    (0, chip_code((2048.0 - 40.0) * (K0 - 1), 16), 1100),
])
def test_end_word_up_to_the_bound(line, end, inside, beyond):
    inside, beyond = end_word_edge(line, 16, 27.0, end, inside, beyond)
    ideal = (inside - 40.0) * (K0 + 16) / (2048.0 - 40.0) - K0
    print(f"end word {end}: code {inside} (ideal word {ideal:.2f}) is the last accepted, code {beyond} is refused")

    # the last accepted part keeps the end word's whole residual
    trim = find_trim(inside, 16, 27.0, line)
    expected = code_at_word(inside, 16, end, 40.0) - 2048.0
    inner = 30 if end == 31 else 1
    step = abs(code_at_word(inside, 16, inner, 40.0) - code_at_word(inside, 16, end, 40.0))
    assert trim.word == end
    assert trim.residual == pytest.approx(expected, rel=1e-9)
    assert math.copysign(1.0, trim.residual) == (1.0 if end == 31 else -1.0)
    assert abs(trim.residual) > step

    # allow half a code of rounding on top of the bound, at the line's 9 codes/K
    allowance = 0.5 * 2048.0 / (2048.0 + trim.residual) / 9.0
    worst = worst_reading(line, inside, 16, 27.0, trim)
    print(f"end word {end}: worst reading error {worst:.3f} degC over 0 to 70 degC")
    assert END_WORD_LIMIT_C - allowance < worst <= END_WORD_LIMIT_C + allowance

    with pytest.raises(TrimError, match="degC off"):
        find_trim(beyond, 16, 27.0, line)


def test_end_word_leaving_code_window_fails():
    # Without a delay term the end word reads exactly, so only the code window refuses it, and
    # above it the longest code that keeps a conversion within 0.5 ms. With the tester read at
    # the end word, the part's codes are the line's times code/2048.
    line = Characteristic((-9.0, 2291.0), 0.0)
    longest = min(CODE_MAX, CONVERSION_CODE_MAX)
    assert 3000 < CONVERSION_CODE_MAX < 3200
    slow = math.floor(longest * 2048.0 / line.code(0.0))
    fast = math.ceil(CODE_MIN * 2048.0 / line.code(70.0))
    for code, word in ((slow, 31), (fast, 0)):
        trim = find_trim(code, word, 27.0, line)
        print(f"code {code} at word {word}: accepted with residual {trim.residual:+.1f}")
        assert trim.word == word
        assert worst_reading(line, code, word, 27.0, trim) <= 0.5 * 2048.0 / (2048.0 + trim.residual) / 9.0
    for code, word in ((slow + 1, 31), (fast - 1, 0)):
        print(f"code {code} at word {word}: refused")
        with pytest.raises(TrimError, match=f"outside {CODE_MIN} to {longest}"):
            find_trim(code, word, 27.0, line)


# tester window
def test_tester_window_edges(line):
    for tester in (TESTER_MIN_C, TESTER_MAX_C):
        code = chip_code((line.code(tester) - 40.0) * (K0 + 20), 16)
        print(f"tester at {tester:g} degC: code {code}")
        assert find_trim(code, 16, tester, line).word == 20
    for tester in (TESTER_MIN_C - 0.01, TESTER_MAX_C + 0.01):
        with pytest.raises(TrimError, match="tester window"):
            find_trim(2048, 16, tester, line)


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
