# Oscillator-only deck body

OSCILLATOR = """
* supply and host levels
vsupply vdda 0 {{vdd}}
ven en_source 0 pwl(0 0 1u 0 1.002u {{vdd}})
ren en_source en 1k
vosc_en osc_en_source 0 pwl(0 0 {release}u 0 {release_edge}u {{vdd}})
rosc_en osc_en_source osc_en 1k
{trim}
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xload osc 0 0 vdda vdda osc_load sky130_fd_sc_hd__buf_1

.options num_threads=1 method=gear
.save v(osc) v(xdut.ramp) v(xdut.veb)

.control
tran 20n {stop}u
meas tran edge_first when v(osc)={half} cross=3
meas tran edge_last when v(osc)={half} cross={last_cross}
meas tran trip when v(xdut.ramp)=v(xdut.veb) rise=3
meas tran trip_edge when v(osc)={half} cross=1 td=$&trip
let period_us = (edge_last - edge_first) / {periods} * 1e6
let td_ns = (trip_edge - trip) * 1e9
echo "period_us = $&period_us"
echo "td_ns = $&td_ns"
.endc
.end
"""

RELEASE_US = 100
PERIODS = 16


def oscillator_body(trim, vdd=1.8, periods=PERIODS, release_us=RELEASE_US):
    stop = release_us + (periods + 4) * 11
    return OSCILLATOR.format(trim=trim, stop=stop, release=release_us,
                             release_edge=release_us + 0.002, half=vdd / 2,
                             last_cross=3 + periods, periods=periods)
