# Real-number model support

import math
import re
import subprocess
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from girth.oscillator import ENABLE_DELAY_NS, ENABLE_EDGE_NS, SEQUENCE
from girth.figures import read_figures
from girth.spice import ANALOG, BenchError, simulate, write_deck
from girth.window import crossings

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "girth_analog.sv"

ZERO_C = 273.15
BOLTZMANN_Q = 8.617333262e-5

# tap voltages of the bias deck, each reached in TAP_EDGE_NS, held for TAP_HOLD_US and read over
# the last TAP_READ_US
TAP_LEVELS_V = (0.0, 0.30, 0.60, 0.90)
TAP_HOLD_US = 2.0
TAP_READ_US = 0.8
TAP_EDGE_NS = 200
# After the steps the tap falls to 0 V as the reset leaves it, and rises again at about the ramp's
# own slope, so that its displacement current gives the capacitance that the ramp sees.
TAP_FALL_NS = 20
TAP_REST_NS = 50
TAP_SLOPE_V_PER_US = 0.08
# the reference counts as awake once the pnp current stays within this of its final value
WAKE_TOLERANCE = 0.01
# ramp window of the slope fit, as fractions of V_EB
FIT_LOW = 0.2
FIT_HIGH = 0.8
# the ramp deck caps the step from this fraction of V_EB until the reset has ended
NEAR_FRACTION = 0.9
RAMP_EDGES = 3
FREE_STEP_US = 0.5
SETTLE_NS = 500
# bound on one ramp of the ramp deck and on the model run's periods, above the longest period
# over -40 to 125 degC and every word
LONGEST_PERIOD_US = 25.0


class ModelError(ValueError):
    pass


# model parameters, named as in model/girth_analog.sv
@dataclass(frozen=True)
class Parameters:
    NOMINAL_C: float
    IREF_NA: float
    IREF_TC1: float
    IREF_TC2: float
    IREF_TC3: float
    VEB_V: float
    VEB_BANDGAP_V: float
    VEB_ETA: float
    K0: float
    UNIT_NA: float
    UNIT_TC1: float
    UNIT_TC2: float
    UNIT_TC3: float
    CRAMP_PF: float
    CRAMP_TC1: float
    COMPARATOR_NS: float
    COMPARATOR_TC1: float
    COMPARATOR_TC2: float
    COMPARATOR_TC3: float
    COMPARATOR_SLOPE_V_PER_US: float
    COMPARATOR_SLOPE_EXPONENT: float
    RESET_NS: float
    RESET_TC1: float
    RESET_TC2: float
    WAKE_US: float
    WAKE_TC1: float

    @classmethod
    def from_dict(cls, data):
        names = [f.name for f in fields(cls)]
        missing = [n for n in names if n not in data]
        extra = [n for n in data if n not in names]
        if missing or extra:
            raise ModelError(f"model parameters missing {missing} or unknown {extra}")
        values = {}
        for name in names:
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"model parameter {name} is not a finite number: {value!r}")
            values[name] = float(value)
        return cls(**values)

    def as_dict(self):
        return asdict(self)


def check_word(word):
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word <= 31:
        raise ModelError(f"trim word {word!r} outside 0 to 31")
    return word


# equations of the model, as model/girth_analog.sv evaluates them
def laws(parameters, temperature_c, word):
    p = parameters
    check_word(word)
    kelvin = temperature_c + ZERO_C
    ratio = kelvin / (p.NOMINAL_C + ZERO_C)
    delta = temperature_c - p.NOMINAL_C
    thermal = BOLTZMANN_Q * kelvin
    iref = p.IREF_NA * (1 + p.IREF_TC1 * delta + p.IREF_TC2 * delta ** 2 + p.IREF_TC3 * delta ** 3)
    veb = (p.VEB_BANDGAP_V - (p.VEB_BANDGAP_V - p.VEB_V) * ratio - p.VEB_ETA * thermal * math.log(ratio)
           + thermal * math.log(iref / p.IREF_NA))
    unit = p.UNIT_NA * (1 + p.UNIT_TC1 * delta + p.UNIT_TC2 * delta ** 2 + p.UNIT_TC3 * delta ** 3)
    iramp = (p.K0 + word) * unit
    cramp = p.CRAMP_PF * (1 + p.CRAMP_TC1 * delta)
    slope = iramp / cramp * 1e-3
    comparator = (p.COMPARATOR_NS * (1 + p.COMPARATOR_TC1 * delta + p.COMPARATOR_TC2 * delta ** 2
                                      + p.COMPARATOR_TC3 * delta ** 3)
                  * (p.COMPARATOR_SLOPE_V_PER_US / slope) ** p.COMPARATOR_SLOPE_EXPONENT)
    reset = p.RESET_NS * (1 + p.RESET_TC1 * delta + p.RESET_TC2 * delta ** 2)
    charge = cramp * veb / iramp * 1e6
    return dict(iref_na=iref, veb_v=veb, iramp_na=iramp, cramp_pf=cramp, slope_v_per_us=slope,
                comparator_ns=comparator, reset_ns=reset, charge_ns=charge,
                period_ns=charge + comparator + reset, first_edge_ns=charge + comparator,
                wake_us=p.WAKE_US * (1 + p.WAKE_TC1 * delta))


def period_error_pct(model_period, transistor_period):
    for value, what in ((model_period, "model"), (transistor_period, "transistor")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{what} period {value!r} is not a positive time")
    return abs(model_period - transistor_period) / transistor_period * 100


# whole circuit with the core's ramp tap apart from the ramp
def blocks_subcircuit(analog=ANALOG):
    text = Path(analog).read_text()
    match = re.search(r"^\.subckt girth_analog (.*?)$(.*?)^\.ends girth_analog\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{analog} holds no girth_analog subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    if "ramp" in ports or "ramp_tap" in ports:
        raise BenchError("girth_analog already brings the ramp out")

    # move the ramp's port source from the ramp to the tap
    lines = body.splitlines()
    port = [i for i, line in enumerate(lines) if re.match(r"^vramp\s", line)]
    if len(port) != 1:
        raise BenchError(f"expected one vramp port source in girth_analog, found {len(port)}")
    tokens = lines[port[0]].split()
    if len(tokens) != 4 or tokens[2] != "ramp" or tokens[3] != "0":
        raise BenchError(f"the ramp's port source is not a 0 V source into the ramp: {lines[port[0]]!r}")
    tokens[2] = "ramp_tap"
    lines[port[0]] = " ".join(tokens)
    return (f".subckt girth_blocks {' '.join(ports)} ramp_tap ramp\n" + "\n".join(lines).strip("\n")
            + "\n.ends girth_blocks\n")


def _enables():
    enable_ns = SEQUENCE.enable_time * 1e9 + ENABLE_DELAY_NS - ENABLE_EDGE_NS / 2
    release_ns = SEQUENCE.release_time * 1e9 + ENABLE_DELAY_NS - ENABLE_EDGE_NS / 2
    return enable_ns, release_ns


BLOCKS = """
* supply, and the enable at the time that girth_ctrl raises it
vsupply vdda 0 {{vdd}}
ven en_source 0 pwl(0 0 {enable_ns:.3f}n 0 {enable_top_ns:.3f}n {{vdd}})
ren en_source en 1k
* osc_en holds the ramp in reset through the bias reads
vosc_en osc_en_source 0 pwl(0 0 {release_ns:.3f}n 0 {release_top_ns:.3f}n {{vdd}})
rosc_en osc_en_source osc_en 1k
{trim}

* the core's ramp tap on a source that steps through the ramp's voltages, rises at the ramp's
* slope and then holds mid-ramp, and the ramp charged by an ideal current set from the tap's
vtap ramp_tap 0 pwl({tap_points})
itest 0 ramp_node 0
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc ramp_tap ramp_node girth_blocks
xload osc 0 0 vdda vdda osc_logic sky130_fd_sc_hd__buf_1

{blocks}
.options num_threads=1 method=gear klu
.save i(vtap) v(xdut.veb) i(v.xdut.vpnp) v(ramp_node) v(osc_logic)

.control
set numdgt=12
set wr_singlescale
* The step runs free through the wake, bounded by a stop every microsecond, and through the tap's
* steps and rise, bounded by a stop every {bias_step_us:g} us.
set nostepsizelimit
let stop_time = 1e-6
stop when time > $&stop_time
tran 20n {stop_us:.3f}u
delete all
while stop_time lt {wake_end_ns:.3f}e-9
  let stop_time = stop_time + 1e-6
  stop when time > $&stop_time
  resume
  delete all
end
while stop_time lt {bias_end_ns:.3f}e-9
  let stop_time = stop_time + {bias_step_us}e-6
  stop when time > $&stop_time
  resume
  delete all
end

* charge the ramp from the tap's current at mid-ramp
meas tran test_current avg i(vtap) from={read_start_ns:.3f}n to={read_end_ns:.3f}n
if test_current le 0
  echo "error: the ramp tap gave no current"
  quit 1
end
alter itest dc = $&test_current
let test_current_na = test_current * 1e9
echo "test_current_na = $&test_current_na"

* Each ramp steps freely with a stop every {free_step_us:g} us up to {near_fraction:g} of V_EB, and the
* step is capped at 20 ns from there through the trip until {settle_ns:g} ns after the osc edge.
meas tran veb_level avg v(xdut.veb) from={read_start_ns:.3f}n to={read_end_ns:.3f}n
let near = {near_fraction} * veb_level
let edge_count = 0
while edge_count < {edges}
  set nostepsizelimit
  let ramp_start = time[length(time) - 1]
  let free_time = ramp_start + {free_step_us}e-6
  let ramped = 0
  while ramped eq 0
    stop when time > $&free_time
    stop when v(ramp_node) > $&near
    resume
    delete all
    let ramped = v(ramp_node)[length(time) - 1] gt near
    let free_time = free_time + {free_step_us}e-6
    if time[length(time) - 1] - ramp_start gt {longest_us}e-6
      echo "error: the ramp did not reach $&near V"
      quit 1
    end
  end
  unset nostepsizelimit
  let level = v(osc_logic)[length(time) - 1] gt {half}
  if level
    stop when v(osc_logic) < {half}
  else
    stop when v(osc_logic) > {half}
  end
  let limit = time[length(time) - 1] + 2e-6
  stop when time > $&limit
  resume
  delete all
  if (v(osc_logic)[length(time) - 1] gt {half}) eq level
    echo "error: no osc edge within 2 us of the ramp passing $&near V"
    quit 1
  end
  let settled = time[length(time) - 1] + {settle_ns}e-9
  stop when time > $&settled
  resume
  delete all
  let edge_count = edge_count + 1
end
let ipnp = i(v.xdut.vpnp)
wrdata {data_file} ipnp v(xdut.veb) i(vtap) v(ramp_node) v(osc_logic)
let block_points = length(time)
echo "block_points = $&block_points"
.endc
.end
"""

# tap voltage while the ideal current charges the ramp, and the bound on a free step before that
TAP_HOLD_V = 0.3
BIAS_STEP_US = 0.2


@dataclass(frozen=True)
class Timing:
    """Times of the blocks deck in ns: the enable, the tap's first step at the time that osc_en
    rises in the oscillator deck, the tap's rise, and the release of the ramp."""
    enable_ns: float
    steps_ns: float
    sweep_start_ns: float
    sweep_end_ns: float
    release_ns: float


def blocks_timing():
    enable_ns, steps_ns = _enables()
    start, end = sweep_times(steps_ns * 1e-9)
    return Timing(enable_ns, steps_ns, start * 1e9, end * 1e9, end * 1e9 + 2000)


def blocks_body(trim, vdd, data_file="blocks.dat"):
    """Deck body that wakes the whole circuit with osc_en low, steps the core's ramp tap through
    TAP_LEVELS_V from the time at which osc_en rises in the oscillator deck, sweeps it from 0 V at
    TAP_SLOPE_V_PER_US, and then holds it at TAP_HOLD_V while an ideal current equal to the tap's
    charges the ramp through RAMP_EDGES trips."""
    timing = blocks_timing()
    points = ["0 0"]
    for index, level in enumerate(TAP_LEVELS_V):
        points.append(f"{timing.steps_ns + index * TAP_HOLD_US * 1e3:.3f}n {level:.3f}")
        points.append(f"{timing.steps_ns + (index + 1) * TAP_HOLD_US * 1e3 - TAP_EDGE_NS:.3f}n {level:.3f}")
    points.append(f"{timing.sweep_start_ns - TAP_REST_NS:.3f}n 0")
    points.append(f"{timing.sweep_start_ns:.3f}n 0")
    points.append(f"{timing.sweep_end_ns:.3f}n {TAP_LEVELS_V[-1]:.3f}")
    points.append(f"{timing.sweep_end_ns + TAP_EDGE_NS:.3f}n {TAP_HOLD_V:.3f}")
    read_end_ns = timing.steps_ns + (TAP_LEVELS_V.index(TAP_HOLD_V) + 1) * TAP_HOLD_US * 1e3 - TAP_EDGE_NS
    stop_us = timing.release_ns * 1e-3 + (RAMP_EDGES + 1) * LONGEST_PERIOD_US
    return BLOCKS.format(enable_ns=timing.enable_ns, enable_top_ns=timing.enable_ns + ENABLE_EDGE_NS,
                         release_ns=timing.release_ns, release_top_ns=timing.release_ns + ENABLE_EDGE_NS,
                         trim=trim, tap_points=" ".join(points), blocks=blocks_subcircuit(),
                         bias_step_us=BIAS_STEP_US, stop_us=stop_us, wake_end_ns=timing.steps_ns - 1000,
                         bias_end_ns=timing.sweep_end_ns + 1000, read_start_ns=read_end_ns - TAP_READ_US * 1e3,
                         read_end_ns=read_end_ns, free_step_us=FREE_STEP_US, near_fraction=NEAR_FRACTION,
                         settle_ns=SETTLE_NS, edges=RAMP_EDGES, longest_us=LONGEST_PERIOD_US,
                         half=vdd / 2, data_file=data_file)


def run_blocks(workdir, name, temperature, trim, vdd, label="model"):
    """Bias and Ramp results of one blocks deck."""
    deck = write_deck(workdir, name, temperature, blocks_body(trim, vdd, f"{name}.dat"))
    figures = read_figures(simulate(deck, label), ["block_points", "test_current_na"])
    data = load_columns(deck.with_suffix(".dat"), 6)
    timing = blocks_timing()
    bias = analyse_bias(data[:, :4], timing.enable_ns * 1e-9, timing.steps_ns * 1e-9)
    ramp = analyse_ramp(data[:, [0, 4, 5, 2]], vdd, bias.veb_v, figures["test_current_na"],
                        timing.release_ns * 1e-9)
    return bias, ramp


def load_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns or len(data) < 2:
        raise ModelError(f"{path} has {data.shape[1]} columns and {len(data)} rows, not {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelError(f"time runs backwards in {path}")
    return data


@dataclass(frozen=True)
class Bias:
    iref_na: float
    veb_v: float
    wake_us: float
    tap_levels_v: tuple
    tap_currents_na: tuple
    iramp_na: float
    tap_cap_pf: float


def _mean_over(time, values, start, end, what):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise ModelError(f"fewer than two points of {what} from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def effective_current(levels, currents, veb_v):
    """Current that charges a linear capacitance from 0 to veb_v in the same time as the tap
    current I(V), V_EB / integral of dV / I(V), with I(V) linear between the tap levels."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(levels) < 3 or levels.shape != currents.shape:
        raise ModelError("the tap current needs three or more levels")
    if np.any(currents <= 0):
        raise ModelError("the ramp tap gave a current that is not positive")
    if not levels.min() <= veb_v <= levels.max():
        raise ModelError(f"V_EB {veb_v:.3f} V lies outside the tap levels")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("the tap levels do not rise")
    voltage = np.linspace(0, veb_v, 401)
    return float(veb_v / np.trapezoid(1 / np.interp(voltage, levels, currents), voltage))


def analyse_bias(data, enable_time, release_time):
    """Reference, V_EB, wake and tap current from the bias deck's columns (time, pnp emitter
    current, veb, tap current), the tap stepping from release_time."""
    time, ipnp, veb, itap = (data[:, i] for i in range(4))
    start = release_time - 2e-6
    iref = _mean_over(time, ipnp, start, release_time, "the pnp current")
    veb_v = _mean_over(time, veb, start, release_time, "V_EB")
    if not iref > 0:
        raise ModelError(f"the pnp current {iref * 1e9:.3g} nA is not positive")
    if not 0.2 < veb_v < 1.0:
        raise ModelError(f"V_EB {veb_v:.3f} V is not a forward-biased pnp")

    # take the last sample outside the tolerance before osc_en would rise
    before = (time > enable_time) & (time <= release_time)
    late = time[before][np.abs(ipnp[before] / iref - 1) > WAKE_TOLERANCE]
    if len(late) == 0:
        raise ModelError("the pnp current was never outside its tolerance, so the enable was not seen")
    wake_us = float(late[-1] - enable_time) * 1e6

    # read each tap level over the end of its hold
    currents = []
    for index, _ in enumerate(TAP_LEVELS_V):
        end = release_time + (index + 1) * TAP_HOLD_US * 1e-6 - TAP_EDGE_NS * 1e-9
        currents.append(_mean_over(time, itap, end - TAP_READ_US * 1e-6, end, "the tap current") * 1e9)
    iramp = effective_current(TAP_LEVELS_V, currents, veb_v)
    cap = tap_capacitance(time, itap, release_time, currents, veb_v)

    return Bias(iref * 1e9, veb_v, wake_us, TAP_LEVELS_V, tuple(currents), iramp, cap)


def sweep_times(release_time):
    """Start of the tap's rise after the steps, and the time at which it reaches the top level."""
    steps_end = release_time + len(TAP_LEVELS_V) * TAP_HOLD_US * 1e-6 - TAP_EDGE_NS * 1e-9
    start = steps_end + (TAP_FALL_NS + TAP_REST_NS) * 1e-9
    return start, start + TAP_LEVELS_V[-1] / TAP_SLOPE_V_PER_US * 1e-6


def tap_capacitance(time, itap, release_time, currents_na, veb_v):
    """Capacitance in pF that the core's ramp tap adds to the ramp node over 0 to veb_v: the
    charge that the tap source takes from the mirror's current, beyond the steps' current at the
    same voltage, while the tap rises from 0 V to veb_v, over veb_v."""
    start, end = sweep_times(release_time)
    reached = start + veb_v / TAP_SLOPE_V_PER_US * 1e-6
    if not reached <= end:
        raise ModelError(f"V_EB {veb_v:.3f} V lies above the tap's rise")
    inside = (time >= start) & (time <= reached)
    if inside.sum() < 20 or time[-1] < reached:
        raise ModelError(f"fewer than twenty points on the tap's rise from {start * 1e6:.2f} us")
    voltage = (time[inside] - start) * TAP_SLOPE_V_PER_US * 1e6
    settled = np.interp(voltage, TAP_LEVELS_V, currents_na) * 1e-9
    charge = float(np.trapezoid(settled - itap[inside], time[inside]))
    if not charge > 0:
        raise ModelError("the ramp tap took no charge on its rise")
    return charge / veb_v * 1e12


@dataclass(frozen=True)
class Ramp:
    cramp_pf: float
    comparator_ns: float
    reset_ns: float
    slope_v_per_us: float
    period_ns: float


def _line(time, ramp, start, end, veb_v):
    # take the rise from the ramp's lowest point after one reset to its peak before the next
    between = (time > start) & (time < end)
    if between.sum() < 3:
        raise ModelError(f"fewer than three points from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    bottom = time[between][np.argmin(ramp[between])]
    rising = between & (time >= bottom)
    peak = time[rising][np.argmax(ramp[rising])]
    inside = rising & (time <= peak) & (ramp > FIT_LOW * veb_v) & (ramp < FIT_HIGH * veb_v)
    if inside.sum() < 3:
        raise ModelError(f"fewer than three ramp points from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    slope, intercept = np.polyfit(time[inside], ramp[inside], 1)
    if not slope > 0:
        raise ModelError("the ramp does not rise")
    return slope, -intercept / slope


def analyse_ramp(data, vdd, veb_v, current_na, release_time):
    """C_ramp, t_c and t_r from the ramp deck's columns (time, ramp, osc, veb). Each ramp that
    follows an osc edge is fitted as a line between FIT_LOW and FIT_HIGH of V_EB; C_ramp is the current
    over its slope, t_c runs from the line reaching V_EB to the osc edge, and t_r from the edge to
    the next line's start at 0 V."""
    time, ramp, osc = data[:, 0], data[:, 1], data[:, 2]
    edges = [t for t, _ in crossings(time, osc, vdd / 2) if t > release_time]
    if len(edges) < RAMP_EDGES:
        raise ModelError(f"{len(edges)} osc edges after osc_en, the ramp deck needs {RAMP_EDGES}")
    edges = edges[:RAMP_EDGES]
    lines = [_line(time, ramp, a, b, veb_v) for a, b in zip(edges, edges[1:])]
    slopes = [s for s, _ in lines]
    comparator = [edge - (start + veb_v / slope) for (slope, start), edge in zip(lines, edges[1:])]
    reset = [start - edge for (_, start), edge in zip(lines, edges)]
    slope = float(np.mean(slopes))
    return Ramp(cramp_pf=current_na * 1e-9 / slope * 1e12, comparator_ns=float(np.mean(comparator)) * 1e9,
                reset_ns=float(np.mean(reset)) * 1e9, slope_v_per_us=slope * 1e-6,
                period_ns=float(np.mean(np.diff(edges))) * 1e9)


def edge_period(edges, periods):
    """Mean period over the given number of periods from the first edge after osc_en."""
    times = [t for t, *_ in edges]
    if len(times) < periods + 1:
        raise ModelError(f"{len(times)} osc edges, {periods} periods need {periods + 1}")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ModelError("osc edges are not in time order")
    return (times[periods] - times[0]) / periods


# Icarus run of the model
TESTBENCH = """// GIRTH model run
`timescale 1ns/1fs

module girth_model_run;
    logic en = 1'b0;
    logic osc_en = 1'b0;
    logic [4:0] trim = 5'd{word};
    wire osc;

    girth_analog #(
        .TEMPERATURE_C({temperature!r}),
{overrides}
    ) model (
        .vdda(1'b1), .vssa(1'b0), .en(en), .osc_en(osc_en),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]),
        .osc(osc)
    );

    initial begin
        #({enable_ns!r}) en = 1'b1;
        #({release_ns!r} - {enable_ns!r}) osc_en = 1'b1;
        #({stop_ns!r}) $finish;
    end

    always @(osc)
        if (en === 1'b1)
            $display("model_edge = %.6f %b", $realtime, osc);
endmodule
"""


def overrides(parameters):
    return ",\n".join(f"        .{name}({value!r})" for name, value in parameters.as_dict().items())


def run_model(parameters, temperature_c, word, workdir, edges=6, name="girth_model_run"):
    """osc edges of the model after a cold enable at the oscillator deck's times, as
    (time in s, rising) pairs."""
    check_word(word)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    enable_ns, release_ns = _enables()
    enable_ns += ENABLE_EDGE_NS / 2
    release_ns += ENABLE_EDGE_NS / 2
    bench = workdir / f"{name}.sv"
    bench.write_text(TESTBENCH.format(word=word, temperature=float(temperature_c),
                                      overrides=overrides(parameters), enable_ns=enable_ns,
                                      release_ns=release_ns,
                                      stop_ns=(edges + 1) * LONGEST_PERIOD_US * 1e3))
    image = workdir / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", f"-I{MODEL.parent}", "-s", "girth_model_run",
                            "-o", str(image), str(MODEL), str(bench)], capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        raise ModelError(f"iverilog failed on the model:\n{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise ModelError(f"vvp did not finish the model run:\n{run.stdout}\n{run.stderr}")
    found = []
    for line in run.stdout.splitlines():
        match = re.match(r"^model_edge = (\S+) ([01xz])$", line)
        if match:
            if match.group(2) not in "01":
                raise ModelError(f"the model's osc went to {match.group(2)}")
            found.append((float(match.group(1)) * 1e-9, match.group(2) == "1"))
    found = [edge for edge in found if edge[0] > release_ns * 1e-9]
    if len(found) < edges:
        raise ModelError(f"the model gave {len(found)} osc edges after osc_en, not {edges}")
    return found[:edges]


def bench_parameters(typical, temperature_c, bias, ramp, word, k0):
    """Model parameters that hold at temperature_c, from one bias and one ramp deck at word."""
    check_word(word)
    return replace(typical, NOMINAL_C=float(temperature_c), IREF_NA=bias.iref_na, VEB_V=bias.veb_v,
                   K0=k0, UNIT_NA=bias.iramp_na / (k0 + word), CRAMP_PF=ramp.cramp_pf + bias.tap_cap_pf,
                   COMPARATOR_NS=ramp.comparator_ns, COMPARATOR_SLOPE_V_PER_US=ramp.slope_v_per_us,
                   RESET_NS=ramp.reset_ns, WAKE_US=bias.wake_us)


# typical parameter include
def read_include(path):
    """Parameters from a generated include of `define GIRTH_<NAME> lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    data = {}
    for line in text.splitlines():
        match = re.match(r"^`define GIRTH_(\w+)\s+(\S+)\s*$", line)
        if match:
            try:
                data[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {match.group(1)} is garbled: {match.group(2)!r}") from None
    return Parameters.from_dict(data)


def write_include(path, parameters, about):
    lines = [f"// {line}" for line in about] + [""]
    lines += [f"`define GIRTH_{name} {value!r}" for name, value in parameters.as_dict().items()]
    Path(path).write_text("\n".join(lines) + "\n")
