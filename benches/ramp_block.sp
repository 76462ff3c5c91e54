GIRTH ramp block capacitance

* the toggle is no listed cell, so it comes as a plain subcircuit
.include $ROOT/build/netlist/sub/toggle.spice
.options num_threads=1

* supply and host levels
vsupply VDDA 0 {vdd}
vss VSSA 0 0
ven en_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
ren en_source en 1k
vosc_en osc_en_source 0 pwl(0 0 3u 0 3.002u {vdd})
rosc_en osc_en_source osc_en 1k

* Feed the core taps as ideal currents, and V_EB through about the pnp's
* small-signal resistance at 100 nA.
iramp VDDA ramp_source 100n
vsense ramp_source ramp 0
iishot VDDA ishot 100n
iicomp VDDA icomp 100n
vveb veb_source 0 0.6
rveb veb_source veb 260k

* ramp with the comparator input and the toggle on it, as in girth_analog
xdut VDDA VSSA en osc_en ramp ishot trip shot_gate ramp
xcomp VDDA VSSA en ramp veb icomp trip comparator
xtoggle VDDA VSSA en trip shot_gate osc toggle
cosc osc VSSA 10f

.save v(ramp) v(trip) v(xdut.rst) i(vsense)
.tran 10n 8u

.control
run

* Time the charge from 0.1 to 0.4 V, well below the trip level. Each measure
* starts from a value that no crossing can give.
let t_low = 0
let t_high = 0
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.4 rise=1
if t_low le 0 or t_high le t_low
  echo "ramp_block: the ramp did not cross 0.1 and 0.4 V"
  quit 1
end

* check that the reset stayed open and the comparator quiet across it
let current = 0
let reset_peak = 1
let trip_peak = 1
meas tran current avg i(vsense) from=$&t_low to=$&t_high
meas tran reset_peak max v(xdut.rst) from=$&t_low to=$&t_high
meas tran trip_peak max v(trip) from=$&t_low to=$&t_high
if current le 0 or reset_peak gt 0.1 or trip_peak gt 0.1
  echo "ramp_block: the window is not clean, current $&current A, rst peak $&reset_peak V, trip peak $&trip_peak V"
  quit 1
end

let c_ramp_pf = current * (t_high - t_low) / 0.3 * 1e12
let charge_time_us = (t_high - t_low) * 1e6
echo "charge_time_us = $&charge_time_us"
echo "c_ramp_pf = $&c_ramp_pf"
.endc
.end
