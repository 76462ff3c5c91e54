# Process readout tests

import json
import math
from pathlib import Path

import pytest

from girth import process
from girth.process import load_typical_code, read_process, typical_code
from girth.trim import K0, Characteristic, TrimError, code_at_word

ROOT = Path(__file__).resolve().parent.parent

# a straight characteristic of -9 codes/K through 2048 at 27 degC, delay term 40 codes,
# whose typical part reads 2140 at word 16 and 27 degC
LINE = {
    "coefficients": [-9.0, 2291.0],
    "offset_codes": 40.0,
    "temperatures_c": [0, 27, 70],
    "codes_word16": [2394.1, 2140.0, 1735.3],
}


def write_characteristic(folder, **changes):
    data = dict(LINE, **changes)
    for key in [key for key, value in changes.items() if value is None]:
        del data[key]
    path = folder / "characteristic.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def line(tmp_path):
    path = write_characteristic(tmp_path)
    return Characteristic.load(path), load_typical_code(path)


def typical_term(tester_c, characteristic, typical_27):
    return typical_code(tester_c, characteristic, typical_27) - characteristic.offset_codes


# known answers
def test_typical_part_reads_zero(line):
    characteristic, typical_27 = line
    assert typical_27 == 2140.0
    result = read_process(2140, 27.0, characteristic, typical_27)
    assert result.mim_index == pytest.approx(0.0, abs=1e-9)
    assert result.mim_class == process.MIM_NOMINAL


def test_typical_part_reads_zero_away_from_27(line):
    characteristic, typical_27 = line
    for tester_c in (0.0, 20.0, 45.0, 70.0):
        code = round(typical_code(tester_c, characteristic, typical_27))
        result = read_process(code, tester_c, characteristic, typical_27)
        assert result.mim_index == pytest.approx(0.0, abs=0.03)
        assert result.mim_class == process.MIM_NOMINAL


def test_longer_charging_reads_plus_ten(line):
    # 2100 codes of charging at 27 degC, so 2310 is 10 percent longer
    characteristic, typical_27 = line
    result = read_process(40 + 2310, 27.0, characteristic, typical_27)
    assert result.mim_index == pytest.approx(10.0, abs=1e-9)
    assert result.mim_class == process.MIM_HIGH

    result = read_process(40 + 1890, 27.0, characteristic, typical_27)
    assert result.mim_index == pytest.approx(-10.0, abs=1e-9)
    assert result.mim_class == process.MIM_LOW


@pytest.fixture
def delayed(tmp_path):
    # the same line with a delay term of 600 codes, whose typical part reads 2700 at word 16
    path = write_characteristic(tmp_path, coefficients=[-9.0, 2291.0 + 560.0], offset_codes=600.0,
                                codes_word16=[2954.1, 2700.0, 2295.3])
    return Characteristic.load(path), load_typical_code(path)


def test_delay_term_is_not_scaled(delayed):
    # with b = 600 a part 9 percent slow reads 2889; scaling the whole code would give 7.0 percent
    characteristic, typical_27 = delayed
    result = read_process(2889, 27.0, characteristic, typical_27)
    whole = 100.0 * (2889 / typical_27 - 1.0)
    assert result.mim_index == pytest.approx(9.0, abs=1e-9)
    assert result.mim_index - whole > 1.5
    assert result.mim_class == process.MIM_HIGH


def test_typical_code_scales_charging_term_only(delayed):
    # at 0 and 70 degC the charging terms are 2251 and 1621 codes, times 2100/2008
    characteristic, typical_27 = delayed
    for tester_c, charging in ((0.0, 2251.0), (70.0, 1621.0)):
        expected = 600.0 + charging * 2100.0 / 2008.0
        assert typical_code(tester_c, characteristic, typical_27) == pytest.approx(expected, abs=1e-6)

        code = round(600.0 + 1.1 * charging * 2100.0 / 2008.0)
        result = read_process(code, tester_c, characteristic, typical_27)
        assert result.mim_index == pytest.approx(10.0, abs=0.03)


def test_read_at_other_word(line):
    characteristic, typical_27 = line
    for word in (20, 0, 31):
        code = round(code_at_word(2140, 16, word, 40.0))
        result = read_process(code, 27.0, characteristic, typical_27, word=word)
        assert result.mim_index == pytest.approx(0.0, abs=0.5 / 2100 * 100 * (K0 + 31) / (K0 + 16))
        assert result.mim_class == process.MIM_NOMINAL


def test_read_at_word_20_of_slow_part(line):
    characteristic, typical_27 = line
    code = round(code_at_word(40 + 2310, 16, 20, 40.0))
    result = read_process(code, 27.0, characteristic, typical_27, word=20)
    assert result.mim_index == pytest.approx(10.0, abs=0.03)


def test_shipped_characteristic_reads_its_own_typical_part():
    path = ROOT / "girth" / "characteristic.json"
    data = json.loads(path.read_text())
    characteristic = Characteristic.load(path)
    typical_27 = load_typical_code(path)
    for tester_c, code in zip(data["temperatures_c"], data["codes_word16"]):
        result = read_process(round(code), tester_c, characteristic, typical_27)
        assert result.mim_index == pytest.approx(0.0, abs=0.1)


# class bounds, both sides
@pytest.mark.parametrize("bound, inside, outside", [
    (process.MIM_HIGH_ABOVE_PERCENT, process.MIM_NOMINAL, process.MIM_HIGH),
    (process.MIM_LOW_BELOW_PERCENT, process.MIM_NOMINAL, process.MIM_LOW),
])
def test_class_bounds(line, bound, inside, outside):
    characteristic, typical_27 = line
    edge = 40 + 2100 * (1 + bound / 100)
    toward_zero = math.floor(edge) if bound > 0 else math.ceil(edge)
    away = math.ceil(edge) if bound > 0 else math.floor(edge)
    if away == toward_zero:
        away += 1 if bound > 0 else -1
    assert read_process(toward_zero, 27.0, characteristic, typical_27).mim_class == inside
    assert read_process(away, 27.0, characteristic, typical_27).mim_class == outside


def test_class_at_bound_is_typical():
    assert process.mim_class(process.MIM_HIGH_ABOVE_PERCENT) == process.MIM_NOMINAL
    assert process.mim_class(process.MIM_LOW_BELOW_PERCENT) == process.MIM_NOMINAL
    assert process.mim_class(0.0) == process.MIM_NOMINAL


# bad reads
def test_error_read_fails(line):
    characteristic, typical_27 = line
    with pytest.raises(TrimError):
        read_process(2140, 27.0, characteristic, typical_27, error=True)


@pytest.mark.parametrize("code", [8191, 1023, 0, -5, 2140.5, float("nan"), float("inf"), "2140", None, True])
def test_bad_code_fails(line, code):
    characteristic, typical_27 = line
    with pytest.raises(TrimError):
        read_process(code, 27.0, characteristic, typical_27)


@pytest.mark.parametrize("word", [-1, 32, 3.5, "16", None, float("nan")])
def test_bad_word_fails(line, word):
    characteristic, typical_27 = line
    with pytest.raises(TrimError):
        read_process(2140, 27.0, characteristic, typical_27, word=word)


@pytest.mark.parametrize("temperature", [300.15, -10.0, 71.0, float("nan"), "27", None])
def test_bad_temperature_fails(line, temperature):
    characteristic, typical_27 = line
    with pytest.raises(TrimError):
        read_process(2140, temperature, characteristic, typical_27)


# bad characteristic files
@pytest.mark.parametrize("changes", [
    {"codes_word16": None},
    {"temperatures_c": None},
    {"temperatures_c": [0, 25, 70]},
    {"temperatures_c": [0, 27, 27], "codes_word16": [2394.1, 2140.0, 2140.0]},
    {"codes_word16": [2394.1, 2140.0]},
    {"codes_word16": [2394.1, "twenty", 1735.3]},
    {"codes_word16": [2394.1, None, 1735.3]},
    {"codes_word16": [2394.1, True, 1735.3]},
    {"codes_word16": "2140"},
    {"codes_word16": 2140.0},
    {"temperatures_c": [0, "27", 70]},
], ids=["no codes", "no temperatures", "no 27 degC", "27 degC twice", "lengths differ",
        "word code text", "word code null", "word code boolean", "codes as text", "codes as number",
        "temperature text"])
def test_bad_typical_codes_fail(tmp_path, changes):
    path = write_characteristic(tmp_path, **changes)
    with pytest.raises(TrimError):
        load_typical_code(path)


def test_non_finite_typical_code_fails(tmp_path):
    path = tmp_path / "characteristic.json"
    path.write_text(json.dumps(LINE).replace("2140.0", "NaN"))
    with pytest.raises(TrimError):
        load_typical_code(path)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(TrimError):
        load_typical_code(tmp_path / "missing.json")
    path = tmp_path / "characteristic.json"
    path.write_text("{\"codes_word16\": [")
    with pytest.raises(TrimError):
        load_typical_code(path)
    path.write_text("[2140]")
    with pytest.raises(TrimError):
        load_typical_code(path)


def test_typical_code_below_delay_term_fails(tmp_path):
    path = write_characteristic(tmp_path, codes_word16=[2394.1, 30.0, 1735.3])
    characteristic = Characteristic.load(path)
    with pytest.raises(TrimError):
        read_process(2140, 27.0, characteristic, load_typical_code(path))


@pytest.mark.parametrize("typical_27", ["2140", None, float("nan")])
def test_bad_typical_argument_fails(line, typical_27):
    characteristic, _ = line
    with pytest.raises(TrimError):
        read_process(2140, 27.0, characteristic, typical_27)
