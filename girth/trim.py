# GIRTH trim procedure

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from girth.window import CLOCK_PERIOD, TRIPS, WAKE_CYCLES

# The fixed block of the ramp mirror is built from half-length stacks that carry two units each,
# so it is worth 31.4 units at tt rather than 32.
K0 = 31.4
WORD_MIN = 0
WORD_MAX = 31
CODE_MIN = 1024
CODE_MAX = 8190

# Tester window: over the 20 mismatch samples at tt the worst error after a trim at 15, 27, 35
# and 45 degC was 2.49, 2.53, 2.37 and 2.96 degC against the 3.0 degC limit (make tester-window,
# 2026-12-25). No tester temperature outside 15 to 45 degC was run, so none is accepted.
TESTER_MIN_C = 15.0
TESTER_MAX_C = 45.0

# end word reach, judged over the rated range in 1 degC steps
END_WORD_LIMIT_C = 0.2
RATED_C = np.linspace(0.0, 70.0, 71)

# An end word must also keep a conversion within 0.5 ms of the 8 MHz clock: the wake, about 6
# cycles for start and done, and the discarded period and the TRIPS counted ones of code/TRIPS
# cycles each.
CONVERSION_CYCLES = round(500e-6 / CLOCK_PERIOD)
CONVERSION_CODE_MAX = (CONVERSION_CYCLES - WAKE_CYCLES - 6) * TRIPS // (TRIPS + 1)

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


def check_temperature(temperature_c, window=(TESTER_MIN_C, TESTER_MAX_C)):
    value = _number(temperature_c, "tester temperature")
    low, high = window
    if not low <= value <= high:
        raise TrimError(f"tester temperature {temperature_c!r} degC lies outside the tester window of "
                        f"{low:g} to {high:g} degC")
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


def end_word_error(ideal, trim, characteristic):
    # predict the codes of a part that follows the characteristic at the ideal word
    offset = characteristic.offset_codes
    ratio = (K0 + ideal) / (K0 + trim.word)
    codes = [(characteristic.code(t) - offset) * ratio + offset for t in RATED_C]
    if min(codes) < CODE_MIN or max(codes) > min(CODE_MAX, CONVERSION_CODE_MAX):
        raise TrimError(f"word {trim.word} would give codes of {min(codes):.0f} to {max(codes):.0f} over "
                        f"{RATED_C[0]:g} to {RATED_C[-1]:g} degC, outside {CODE_MIN} to "
                        f"{min(CODE_MAX, CONVERSION_CODE_MAX)}")

    # convert them as read_temperature does, without rounding to whole counts
    gain = trim.target / (trim.target + trim.residual)
    return max(abs(characteristic.temperature(c * gain) - t) for c, t in zip(codes, RATED_C))


def ideal_word(code, word, tester_c, characteristic, error=False, tester_window=None):
    """Fractional word that solves a/(K0 + w) + b = target for a read of code at word."""
    if error:
        raise TrimError("the read ended with error set")
    code = check_code(code)
    word = check_word(word)
    tester_c = check_temperature(tester_c, tester_window or (TESTER_MIN_C, TESTER_MAX_C))
    offset = characteristic.offset_codes
    target = characteristic.code(tester_c)
    if code <= offset or target <= offset:
        raise TrimError(f"code {code} or target {target:.1f} is not above the delay term {offset:.1f}")
    return (code - offset) * (K0 + word) / (target - offset) - K0


def find_trim(code, word, tester_c, characteristic, error=False, tester_window=None):
    """Trim word and residual for a read of code at word; tester_window widens or narrows the
    tester temperatures that are accepted, for characterisation runs only."""
    ideal = ideal_word(code, word, tester_c, characteristic, error, tester_window)
    offset = characteristic.offset_codes
    target = characteristic.code(tester_c)

    # take the nearer whole word
    if WORD_MIN <= ideal <= WORD_MAX:
        candidates = (math.floor(ideal), math.ceil(ideal))
        best = min(candidates, key=lambda w: abs(code_at_word(code, word, w, offset) - target))
        return Trim(best, code_at_word(code, word, best, offset) - target, target)

    # fall back on the end word while its residual still corrects the reading
    end = WORD_MIN if ideal < WORD_MIN else WORD_MAX
    trim = Trim(end, code_at_word(code, word, end, offset) - target, target)
    error_c = end_word_error(ideal, trim, characteristic)
    if error_c > END_WORD_LIMIT_C:
        raise TrimError(f"the needed trim word {ideal:.2f} leaves {WORD_MIN} to {WORD_MAX}, and word {end} "
                        f"would read up to {error_c:.2f} degC off, more than {END_WORD_LIMIT_C:g}")
    return trim


def read_temperature(code, trim, characteristic, error=False):
    if error:
        raise TrimError("the reading ended with error set")
    code = check_code(code)
    denominator = trim.target + trim.residual
    if denominator <= 0:
        raise TrimError("target plus residual is not positive")
    return characteristic.temperature(code * trim.target / denominator)
