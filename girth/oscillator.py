# Oscillator-only deck

import numpy as np

from girth.figures import code_period, read_figures
from girth.spice import BenchError, say, simulate
from girth.process import READ_WORD, typical_code
from girth.trim import code_at_word
from girth.window import WindowError, conversion_sequence, crossings

# The enables rise on the clock edges at which girth_ctrl raises them in the conversion deck,
# so the osc edges keep their phase to that deck's clock.
SEQUENCE = conversion_sequence()
# delay from the clock edge to en and osc_en in the conversion deck (bridges and kit buffer)
ENABLE_DELAY_NS = 1.9
ENABLE_EDGE_NS = 2.0

# A period longer than this is past what the trim can bring back, and it sets where a run ends
# when the oscillator never starts.
LONGEST_PERIOD_US = 12.5

OSCILLATOR = """
* supply, and the enables at the times that girth_ctrl raises them
vsupply vdda 0 {{vdd}}
ven en_source 0 pwl(0 0 {enable_ns:.3f}n 0 {enable_top_ns:.3f}n {{vdd}})
ren en_source en 1k
vosc_en osc_en_source 0 pwl(0 0 {release_ns:.3f}n 0 {release_top_ns:.3f}n {{vdd}})
rosc_en osc_en_source osc_en 1k
{trim}
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xload osc 0 0 vdda vdda osc_logic sky130_fd_sc_hd__buf_1

* KLU solves each point in about two thirds of the time, with the same periods within 0.015 %.
.options num_threads=1 method=gear klu
.save v(osc) v(osc_logic) v(xdut.ramp) v(xdut.veb)
"""

STEPPED = """
.control
set numdgt=12
* The step is capped at 20 ns from a microsecond before osc_en, up to the first edge unless the
* bench predicts it, and from shortly before each trip until the reset has ended. Through the wake
* and along each ramp
* nostepsizelimit frees it, and a stop every {wake_step_us:g} us in the wake and every
* {free_step_us:g} us along a ramp bounds it, because a single step across a whole ramp moved the
* next trip by half a microsecond. Resume reads the variable again, and each stop time is a
* breakpoint, so no free step crosses a trip.
set nostepsizelimit
let wake_time = {wake_step_us}e-6
stop when time > $&wake_time
tran 20n {stop_us:.3f}u
delete all
while wake_time lt {wake_end_ns:.3f}e-9
  let wake_time = wake_time + {wake_step_us}e-6
  if wake_time gt {wake_end_ns:.3f}e-9
    let wake_time = {wake_end_ns:.3f}e-9
  end
  stop when time > $&wake_time
  resume
  delete all
end
unset nostepsizelimit

{first_edge}
* for each later edge, cap the step through the reset and again from just before the trip
while edge_count < {edges}
  let level = v(osc_logic)[length(time) - 1] gt {half}
  let settled = edge_time + {settle_ns}e-9
  stop when time > $&settled
  resume
  delete all
  let free_end = edge_time + period * (1 - guard)
  let free_time = settled + {free_step_us}e-6
  set nostepsizelimit
  while free_time lt free_end
    stop when time > $&free_time
    resume
    delete all
    let free_time = free_time + {free_step_us}e-6
  end
  if free_end gt settled
    stop when time > $&free_end
    resume
    delete all
  end
  unset nostepsizelimit
  let moved = (v(osc_logic)[length(time) - 1] gt {half}) ne level
  if moved
    echo "error: an osc edge came more than $&guard of a period early, inside a free step"
    quit 1
  end
  if level
    stop when v(osc_logic) < {half}
  else
    stop when v(osc_logic) > {half}
  end
  resume
  delete all
  let crossed = (v(osc_logic)[length(time) - 1] gt {half}) ne level
  let next_period = time[length(time) - 1] - edge_time
  if crossed eq 0
    echo "error: osc stopped after $&edge_count edges"
    quit 1
  end
  if abs(next_period - period) gt 0.5 * period
    echo "error: the osc period moved by more than half, so an edge was missed"
    quit 1
  end
  let period = next_period
  let edge_time = time[length(time) - 1]
  if edge_count eq 0
    let guard = {first_guard}
  else
    let guard = {guard}
  end
  let edge_count = edge_count + 1
end

* period over the asked periods
meas tran edge_first when v(osc)={half} cross=3
meas tran edge_last when v(osc)={half} cross={last_cross}
let period_us = (edge_last - edge_first) / {periods} * 1e6
echo "period_us = $&period_us"
{measure_delay}{write_edges}.endc
.end
"""

# first edge with no prediction: the step stays capped from before osc_en to the edge
FIRST_EDGE = """
* time the first edge from osc_en
stop when v(osc_logic) > {half}
resume
delete all
if v(osc_logic)[length(time) - 1] lt {half}
  echo "error: no osc edge after osc_en"
  quit 1
end
let edge_time = time[length(time) - 1]
let period = edge_time - {release_ns:.3f}e-9
let guard = {first_guard}
let edge_count = 1
"""

# first edge from a predicted interval: the loop below steps freely from osc_en as after an edge
PREDICTED_FIRST_EDGE = """
* time the first edge from osc_en, which comes about {first_period_us:.3f} us later
let edge_time = {release_ns:.3f}e-9
let period = {first_period_us:.6f}e-6
let guard = {prediction_guard}
let edge_count = 0
"""

PLAIN = """
.control
tran 20n {stop_us:.3f}u
meas tran edge_first when v(osc)={half} cross=3
meas tran edge_last when v(osc)={half} cross={last_cross}
let period_us = (edge_last - edge_first) / {periods} * 1e6
echo "period_us = $&period_us"
{write_edges}.endc
.end
"""

# A comparator offset can trip the ramp before it reaches V_EB, so mismatch runs leave this
# measure out.
DELAY = """
* delay from the trip to osc
meas tran trip when v(xdut.ramp)=v(xdut.veb) rise=3
meas tran trip_edge when v(osc)={half} cross=1 td=$&trip
let td_ns = (trip_edge - trip) * 1e9
echo "td_ns = $&td_ns"
"""

PERIODS = 16

# The first period is predicted from osc_en to the first edge, and later ones from the period
# before. A trip earlier than the guard fails the run.
FIRST_GUARD = 0.2
GUARD = 0.05
# A bench may predict the first edge after osc_en from the typical part at the read's word. The
# untrimmed read steps freely to 0.6 of that period, below the fast corner's period under mismatch
# (about 0.8 of it at any word); a trimmed read, whose own code is known, steps freely to 0.8 of
# its predicted period.
UNTRIMMED_GUARD = 0.4
TRIMMED_GUARD = 0.2
# time after an edge for the reset one-shot and the comparator to recover
SETTLE_NS = 500
FREE_STEP_US = 0.5
# bound on a free step through the wake
WAKE_STEP_US = 1.0


def _timing(edges):
    release_ns = SEQUENCE.release_time * 1e9 + ENABLE_DELAY_NS - ENABLE_EDGE_NS / 2
    enable_ns = SEQUENCE.enable_time * 1e9 + ENABLE_DELAY_NS - ENABLE_EDGE_NS / 2
    return dict(enable_ns=enable_ns, enable_top_ns=enable_ns + ENABLE_EDGE_NS,
                release_ns=release_ns, release_top_ns=release_ns + ENABLE_EDGE_NS,
                stop_us=release_ns * 1e-3 + (edges + 2) * LONGEST_PERIOD_US)


def first_period_prediction(characteristic, typical_27, temperature, word, trim=None):
    """(first period in us, guard) for a read at temperature and word: without trim, the typical
    part's code, whose word-16 code at 27 degC is typical_27, through the trim law; with trim, that
    part's own code, scaled as read_temperature scales it and moved from its trim word through the
    trim law."""
    offset = characteristic.offset_codes
    if trim is None:
        code = code_at_word(typical_code(temperature, characteristic, typical_27), READ_WORD, word, offset)
        return code_period(code) * 1e6, UNTRIMMED_GUARD
    code = characteristic.code(temperature) * (trim.target + trim.residual) / trim.target
    code = code_at_word(code, trim.word, word, offset)
    return code_period(code) * 1e6, TRIMMED_GUARD


def oscillator_body(trim, vdd=1.8, periods=PERIODS, edges=None, edge_file=None, delay=True,
                    first_period_us=None, prediction_guard=FIRST_GUARD):
    """Deck body of a cold enable. It runs until edges osc edges have passed, at least the
    3 + periods that the period measure uses, and writes osc to edge_file if one is named.
    With delay it also prints td_ns, the delay from the trip to osc. With first_period_us, a
    prediction of the interval from osc_en to the first edge, the step runs free from osc_en to
    prediction_guard of that interval before it, and an edge inside the free steps fails the run
    as a later early edge does; without it the step stays capped up to the first edge."""
    last_cross = 3 + periods
    edges = max(edges or 0, last_cross)
    timing = _timing(edges)
    if first_period_us is None:
        first_edge = FIRST_EDGE.format(half=vdd / 2, first_guard=FIRST_GUARD, **timing)
    else:
        if not (first_period_us > 0 and 0 < prediction_guard < 1):
            raise ValueError(f"prediction {first_period_us!r} us with guard {prediction_guard!r}")
        first_edge = PREDICTED_FIRST_EDGE.format(first_period_us=first_period_us,
                                                 prediction_guard=prediction_guard, **timing)
    control = STEPPED.format(
        half=vdd / 2, periods=periods, last_cross=last_cross, edges=edges, first_edge=first_edge,
        wake_end_ns=timing["release_ns"] - 1000, settle_ns=SETTLE_NS,
        free_step_us=FREE_STEP_US, wake_step_us=WAKE_STEP_US, first_guard=FIRST_GUARD, guard=GUARD,
        measure_delay=DELAY.format(half=vdd / 2) if delay else "",
        write_edges=f"wrdata {edge_file} v(osc_logic)\n" if edge_file else "", **timing)
    return OSCILLATOR.format(trim=trim, **timing) + control


def plain_body(trim, vdd=1.8, periods=PERIODS, edge_file=None):
    """The same cold enable with a plain tran 20n to a fixed stop, the step capped at 20 ns
    throughout. It stops 11 us a period past the last measured edge, as the deck did before
    the step control."""
    last_cross = 3 + periods
    timing = _timing(last_cross)
    timing["stop_us"] = timing["release_ns"] * 1e-3 + (periods + 4) * 11
    return OSCILLATOR.format(trim=trim, **timing) + PLAIN.format(
        half=vdd / 2, periods=periods, last_cross=last_cross,
        write_edges=f"wrdata {edge_file} v(osc_logic)\n" if edge_file else "", **timing)


# what the stepped deck prints when an edge comes inside a free step
EARLY_EDGE = "of a period early, inside a free step"
# ngspice's note when a step has already passed a stop time, so that a free step may have
# crossed a trip
PAST_STOP = "would set breakpoint in the past"


def simulate_read(deck, bench, plain_deck):
    """Run a stepped read and return the deck that gave its edges. A stepped read that fails is
    rerun on the deck that plain_deck() writes, which caps the step at 20 ns throughout, and only
    the plain deck's failure fails the read. A trip inside a free step can't be told from a
    numerical edge, a step may pass a stop time that the stepped deck assumes no step passes, and
    under the sign-off a stepped read has also lost its last edge's measure while the same deck run
    alone read it."""
    try:
        read_figures(simulate(deck, bench), ["period_us"])
        return deck
    except BenchError as error:
        log, notes = deck.with_suffix(".log"), deck.with_suffix(".err")
        text = log.read_text() if log.exists() else ""
        if EARLY_EDGE in text:
            why = "tripped early inside a free step"
        elif notes.exists() and PAST_STOP in notes.read_text():
            why = "failed after a step passed a stop time"
        else:
            why = f"failed ({error})"
    say(f"{bench}: {deck.stem} {why}, rerunning on the plain deck")
    plain = plain_deck()
    read_figures(simulate(plain, bench), ["period_us"])
    return plain


def read_edges(path, vdd):
    """osc edges as girth_ctrl senses them, from the deck's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WindowError(f"cannot read osc waveform {path}: {error}") from error
    if data.shape[1] != 2:
        raise WindowError(f"osc waveform {path} has {data.shape[1]} columns, not 2")
    return crossings(data[:, 0], data[:, 1], vdd / 2)
