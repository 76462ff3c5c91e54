# GIRTH trim procedure

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

# The fixed block of the ramp mirror is built from half-length stacks that carry two units each,
# so it is worth 45.1 units at tt rather than 46 (44.8 to 45.3 over the corners).
K0 = 45.1
WORD_MIN = 0
WORD_MAX = 31
CODE_MIN = 1024
CODE_MAX = 8190
TESTER_MIN_C = 0.0
TESTER_MAX_C = 70.0

# inversion window of the characteristic, wider than the rated range so that a
# slightly warm or cold reading still converts
INVERT_MIN_C = -40.0
INVERT_MAX_C = 125.0


class TrimError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TrimError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{what} is not finite: {value!r}")
    return value


def check_code(code):
    value = _number(code, "code")
    if value != int(value):
        raise TrimError(f"code {code!r} is not a whole count")
    if not CODE_MIN <= value <= CODE_MAX:
        raise TrimError(f"code {code!r} outside {CODE_MIN} to {CODE_MAX}")
    return int(value)


def check_word(word):
    value = _number(word, "trim word")
    if value != int(value) or not WORD_MIN <= value <= WORD_MAX:
        raise TrimError(f"trim word {word!r} is not a whole number from {WORD_MIN} to {WORD_MAX}")
    return int(value)


def check_temperature(temperature_c):
    value = _number(temperature_c, "tester temperature")
    if not TESTER_MIN_C <= value <= TESTER_MAX_C:
        raise TrimError(f"tester temperature {temperature_c!r} degC outside {TESTER_MIN_C} to {TESTER_MAX_C}")
    return value


@dataclass(frozen=True)
class Characteristic:
    coefficients: tuple
    offset_codes: float

    def code(self, temperature_c):
        return float(np.polyval(self.coefficients, temperature_c))

    def temperature(self, code):
        code = _number(code, "code")
        low = self.code(INVERT_MIN_C) - code
        high = self.code(INVERT_MAX_C) - code
        if low * high > 0:
            raise TrimError(f"code {code:.1f} lies outside the characteristic")
        return brentq(lambda t: self.code(t) - code, INVERT_MIN_C, INVERT_MAX_C, xtol=1e-6)

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            coefficients = tuple(_number(c, "coefficient") for c in data["coefficients"])
            offset = _number(data["offset_codes"], "offset_codes")
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise TrimError(f"cannot read characteristic {path}: {error}") from error
        if len(coefficients) < 2:
            raise TrimError(f"characteristic {path} has fewer than two coefficients")
        return cls(coefficients, offset)


@dataclass(frozen=True)
class Trim:
    word: int
    residual: float
    target: float


def code_at_word(code, word, new_word, offset_codes):
    scale = (code - offset_codes) * (K0 + word)
    return scale / (K0 + new_word) + offset_codes


def find_trim(code, word, tester_c, characteristic, error=False):
    if error:
        raise TrimError("the read ended with error set")
    code = check_code(code)
    word = check_word(word)
    tester_c = check_temperature(tester_c)
    offset = characteristic.offset_codes
    target = characteristic.code(tester_c)
    if code <= offset or target <= offset:
        raise TrimError(f"code {code} or target {target:.1f} is not above the delay term {offset:.1f}")

    # solve a/(K0 + w) + b = target, then take the nearer whole word
    scale = (code - offset) * (K0 + word)
    ideal = scale / (target - offset) - K0
    candidates = (math.floor(ideal), math.ceil(ideal))
    best = min(candidates, key=lambda w: abs(code_at_word(code, word, w, offset) - target))
    if not WORD_MIN <= best <= WORD_MAX:
        raise TrimError(f"the needed trim word {ideal:.2f} leaves {WORD_MIN} to {WORD_MAX}")

    residual = code_at_word(code, word, best, offset) - target
    return Trim(best, residual, target)


def read_temperature(code, trim, characteristic, error=False):
    if error:
        raise TrimError("the reading ended with error set")
    code = check_code(code)
    denominator = trim.target + trim.residual
    if denominator <= 0:
        raise TrimError("target plus residual is not positive")
    return characteristic.temperature(code * trim.target / denominator)
