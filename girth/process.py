# GIRTH process readout

import json
from dataclasses import dataclass
from pathlib import Path

from girth.trim import (RATED_C, TrimError, _number, check_code, check_temperature, check_word,
                        code_at_word)

# The index follows the ramp MIM's corner most: with each process and the MIM nominal, high and
# low at 27 degC and 1.8 V the index read -2.98 to +2.89 %, +9.37 to +15.91 % and -14.62 to
# -9.41 % (make process-readout, 2026-12-25), and its mismatch sigma was 3.0 to 4.1 % over the
# 20 samples at tt, ss and ff. Each bound lies midway between two MIM groups, where a part of
# either group has the same chance of being classed in the other.
MIM_LOW = "mim_low"
MIM_NOMINAL = "mim_nominal"
MIM_HIGH = "mim_high"
MIM_LOW_BELOW_PERCENT = -6.2
MIM_HIGH_ABOVE_PERCENT = 6.1

TRIM_C = 27.0
READ_WORD = 16


@dataclass(frozen=True)
class Readout:
    """mim_index is the part's charging time against the typical part's, in percent, and
    mim_class the MIM corner that it points to."""
    mim_index: float
    mim_class: str


def load_typical_code(path):
    try:
        data = json.loads(Path(path).read_text())
        temperatures = [_number(t, "temperature") for t in data["temperatures_c"]]
        codes = [_number(c, "word-16 code") for c in data["codes_word16"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimError(f"cannot read the word-16 codes of {path}: {error}") from error
    if len(temperatures) != len(codes):
        raise TrimError(f"{path} has {len(temperatures)} temperatures but {len(codes)} word-16 codes")

    # take the single entry at 27 degC
    matches = [code for temperature, code in zip(temperatures, codes) if temperature == TRIM_C]
    if len(matches) != 1:
        raise TrimError(f"{path} has {len(matches)} word-16 codes at {TRIM_C:g} degC rather than one")
    return matches[0]


def typical_code(tester_c, characteristic, typical_27):
    # scale the trimmed characteristic back to the typical part at word 16
    offset = characteristic.offset_codes
    typical_27 = _number(typical_27, "typical word-16 code")
    trimmed_27 = characteristic.code(TRIM_C)
    trimmed = characteristic.code(tester_c)
    if min(typical_27, trimmed_27, trimmed) <= offset:
        raise TrimError(f"the characteristic or the typical word-16 code is not above the delay term {offset:.1f}")
    return offset + (trimmed - offset) * (typical_27 - offset) / (trimmed_27 - offset)


def mim_class(index):
    if index < MIM_LOW_BELOW_PERCENT:
        return MIM_LOW
    if index > MIM_HIGH_ABOVE_PERCENT:
        return MIM_HIGH
    return MIM_NOMINAL


def read_process(code, tester_c, characteristic, typical_27, word=READ_WORD, error=False):
    if error:
        raise TrimError("the read ended with error set")
    code = check_code(code)
    word = check_word(word)
    # the index takes a read at any known temperature of the rated range
    tester_c = check_temperature(tester_c, (RATED_C[0], RATED_C[-1]))
    offset = characteristic.offset_codes
    if code <= offset:
        raise TrimError(f"code {code} is not above the delay term {offset:.1f}")

    # move the read to word 16 and compare charging terms, delay term taken out
    charging = code_at_word(code, word, READ_WORD, offset) - offset
    typical = typical_code(tester_c, characteristic, typical_27) - offset
    index = 100.0 * (charging / typical - 1.0)
    return Readout(index, mim_class(index))
