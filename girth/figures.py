# Bench figure reading

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
CONVERSION_TEMPERATURES = (0, 27, 70)


class FigureError(ValueError):
    pass


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise FigureError(f"figure {name} is garbled: {raw!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"figure {name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise FigureError(f"figure {name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"figures missing: {', '.join(missing)}")
    return found


def summarise_conversions(results):
    missing = [t for t in CONVERSION_TEMPERATURES if t not in results]
    if missing:
        raise FigureError(f"no conversion at {missing} degC")
    codes = {t: results[t]["code"] for t in CONVERSION_TEMPERATURES}
    times = [results[t]["time_us"] for t in CONVERSION_TEMPERATURES]
    cold, room, hot = (codes[t] for t in CONVERSION_TEMPERATURES)
    clean = not any(results[t].get("error", 0) for t in CONVERSION_TEMPERATURES)
    return {
        "time_us": max(times),
        "monotonic": 1 if clean and cold > room > hot else 0,
        "code_0c": cold,
        "code_27c": room,
        "code_70c": hot,
    }


def period_code(period_s, clock_hz=8e6, periods=32):
    if not (period_s > 0 and math.isfinite(period_s)):
        raise FigureError(f"period {period_s!r} is not a positive time")
    return periods * period_s * clock_hz


def code_period(code, clock_hz=8e6, periods=32):
    """Oscillator period in seconds that a code stands for, the inverse of period_code."""
    if not (code > 0 and math.isfinite(code)):
        raise FigureError(f"code {code!r} is not a positive count")
    return code / (periods * clock_hz)
