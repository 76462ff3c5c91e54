# Oscillator-only deck

import numpy as np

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

.options num_threads=1 method=gear
.save v(osc) v(osc_logic) v(xdut.ramp) v(xdut.veb)

.control
set numdgt=12
* Leave the step free through the wake, while the ramp is held, and cap it at 20 ns from just
* before osc_en. With nostepsizelimit the cap is a fiftieth of the run, and resume reads the
* variable again. The periods match a run capped at 20 ns throughout within 0.01 %.
set nostepsizelimit
stop when time > {wake_end_ns:.3f}n
tran 20n {stop_us:.3f}u
delete all
unset nostepsizelimit

* time the first period, then end half a period after the last edge needed
stop when v(osc_logic) > {half}
resume
delete all
meas tran first_edge when v(osc_logic)={half} cross=1
let window_end = first_edge + {edges_after_first}.5 * (first_edge - {release_ns:.3f}e-9)
stop when time > $&window_end
resume
delete all

* period over the asked periods
meas tran edge_first when v(osc)={half} cross=3
meas tran edge_last when v(osc)={half} cross={last_cross}
let period_us = (edge_last - edge_first) / {periods} * 1e6
echo "period_us = $&period_us"
{measure_delay}{write_edges}.endc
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


def oscillator_body(trim, vdd=1.8, periods=PERIODS, edges=None, edge_file=None, delay=True):
    """Deck body of a cold enable. It runs until edges osc edges have passed, at least the
    3 + periods that the period measure uses, and writes osc to edge_file if one is named.
    With delay it also prints td_ns, the delay from the trip to osc."""
    last_cross = 3 + periods
    edges = max(edges or 0, last_cross)
    release_ns = SEQUENCE.release_time * 1e9 + ENABLE_DELAY_NS - ENABLE_EDGE_NS / 2
    enable_ns = SEQUENCE.enable_time * 1e9 + ENABLE_DELAY_NS - ENABLE_EDGE_NS / 2
    stop_us = release_ns * 1e-3 + (edges + 2) * LONGEST_PERIOD_US
    return OSCILLATOR.format(
        trim=trim, half=vdd / 2, periods=periods, last_cross=last_cross,
        enable_ns=enable_ns, enable_top_ns=enable_ns + ENABLE_EDGE_NS,
        release_ns=release_ns, release_top_ns=release_ns + ENABLE_EDGE_NS,
        wake_end_ns=release_ns - 1000, stop_us=stop_us, edges_after_first=edges - 1,
        measure_delay=DELAY.format(half=vdd / 2) if delay else "",
        write_edges=f"wrdata {edge_file} v(osc_logic)\n" if edge_file else "")


def read_edges(path, vdd):
    """osc edges as girth_ctrl senses them, from the deck's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WindowError(f"cannot read osc waveform {path}: {error}") from error
    if data.shape[1] != 2:
        raise WindowError(f"osc waveform {path} has {data.shape[1]} columns, not 2")
    return crossings(data[:, 0], data[:, 1], vdd / 2)
