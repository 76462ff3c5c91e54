# Conversion counting window

import math
from dataclasses import dataclass

import numpy as np

# bench clock of the conversion deck through 50 ohm: 8 MHz, half high, rising through half the
# supply first at 201 ns, 1.6 ns from 10 to 90 % on each edge
CLOCK_FIRST_EDGE = 201e-9
CLOCK_PERIOD = 125e-9
CLOCK_EDGE = 1.6e-9

# start pulse of the conversion deck
START_TIME = 1.03e-6
START_EDGE = 2e-9

# girth_ctrl constants
WAKE_CYCLES = 800
TRIPS = 32
GAP_LIMIT = 256
TOTAL_LIMIT = 4000
CODE_LOW = 1024
CODE_HIGH = 8190
CODE_FULL = 8191
SYNC_STAGES = 2


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Clock:
    first_edge: float
    period: float

    def time(self, index):
        return self.first_edge + index * self.period

    def index_after(self, time):
        """Index of the first rising clock edge strictly after time."""
        if not math.isfinite(time):
            raise WindowError(f"time {time!r} is not finite")
        index = math.floor((time - self.first_edge) / self.period) + 1
        # guard the floor against rounding at an exact edge
        while index > 0 and self.time(index - 1) > time:
            index -= 1
        while self.time(index) <= time:
            index += 1
        return max(index, 0)


CONVERSION_CLOCK = Clock(CLOCK_FIRST_EDGE, CLOCK_PERIOD)


def clock_source(vdd="{vdd}"):
    """Behavioural voltage of the conversion clock, vdd/2 * (1 + tanh(k sin(w (t - t0)))).

    It crosses half the supply exactly at the edges of CONVERSION_CLOCK, and k sets the 10 to
    90 % edge to CLOCK_EDGE. It runs from time zero, while the deck holds girth_ctrl in reset.
    A pulse source would make a breakpoint at each corner, after which the step restarts at a
    tenth, so the clock alone cost about 26 time points a cycle."""
    omega = 2 * math.pi / CLOCK_PERIOD
    sharpness = 2 * math.atanh(0.8) / (CLOCK_EDGE * omega)
    return (f"v = {vdd} / 2 * (1 + tanh({sharpness:.4f} * sin({omega:.9e} * "
            f"(time - {CLOCK_FIRST_EDGE:.4e}))))")


@dataclass(frozen=True)
class Sequence:
    """Clock edges at which girth_ctrl raises en and osc_en after a start edge."""
    clock: Clock
    enable_index: int

    @property
    def release_index(self):
        return self.enable_index + WAKE_CYCLES

    @property
    def enable_time(self):
        return self.clock.time(self.enable_index)

    @property
    def release_time(self):
        return self.clock.time(self.release_index)


def conversion_sequence(clock=CONVERSION_CLOCK, start_time=START_TIME + START_EDGE / 2):
    # start passes two flops, and the state machine acts on the next edge
    captured = clock.index_after(start_time)
    return Sequence(clock, captured + SYNC_STAGES)


def crossings(times, values, level):
    """Times at which a sampled waveform crosses level, with their direction."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise WindowError("a waveform needs matching time and value columns of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise WindowError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise WindowError("the waveform's time runs backwards")

    above = values > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = times[i], times[i + 1], values[i], values[i + 1]
        time = t0 if t1 == t0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(time), bool(above[i + 1])))
    return found


@dataclass(frozen=True)
class Count:
    code: int
    error: bool
    exact: float
    first_edge: float
    last_edge: float


def _detections(edges, sequence):
    """Clock index at which girth_ctrl acts on each osc edge, checked for garbled input."""
    if not edges:
        raise WindowError("no osc edge")
    times = [time for time, _ in edges]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise WindowError("osc edges are not in time order")
    if any(rising == next_rising for (_, rising), (_, next_rising) in zip(edges, edges[1:])):
        raise WindowError("osc edges do not alternate between rising and falling")
    if times[0] <= sequence.release_time:
        raise WindowError(f"an osc edge at {times[0] * 1e6:.3f} us comes before osc_en "
                          f"at {sequence.release_time * 1e6:.3f} us")

    clock = sequence.clock
    detections = [clock.index_after(time) + SYNC_STAGES for time in times]
    if any(b <= a for a, b in zip(detections, detections[1:])):
        raise WindowError("two osc edges fall within one clock period, so the synchroniser "
                          "would not see both")
    return times, detections


def count_window(edges, sequence, measured=TRIPS):
    """Code of one conversion from osc edges, as girth_ctrl counts it.

    edges are (time, rising) pairs of osc as the logic senses it, from osc_en on. The first
    edge opens the window. With measured < TRIPS, the window's end is placed by scaling the
    time of the measured-th edge after the first one to TRIPS periods.
    """
    if not isinstance(measured, int) or not 1 <= measured <= TRIPS:
        raise WindowError(f"measured periods {measured!r} outside 1 to {TRIPS}")
    if len(edges) < measured + 1:
        raise WindowError(f"{len(edges)} osc edges, the window needs {measured + 1}")
    edges = list(edges)[:measured + 1]
    times, detections = _detections(edges, sequence)

    # the gap watchdog also runs from osc_en to the first edge
    marks = [sequence.release_index] + detections
    gaps = [b - a for a, b in zip(marks, marks[1:])]
    watchdog = max(gaps) > GAP_LIMIT

    first = times[0]
    end = first + (times[-1] - first) * TRIPS / measured
    end_detection = sequence.clock.index_after(end) + SYNC_STAGES
    watchdog = watchdog or end_detection - sequence.release_index > TOTAL_LIMIT

    count = min(end_detection - detections[0], CODE_FULL)
    exact = (end - first) / sequence.clock.period
    if watchdog:
        return Count(CODE_FULL, True, exact, first, end)
    return Count(count, not CODE_LOW <= count <= CODE_HIGH, exact, first, end)
