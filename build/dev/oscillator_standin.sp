Oscillator development bench

* Integrate with gear. Under the default trapezoidal method the step control
* ignores every logic node (its charge swing is below trtol*chgtol, 70 fC), steps
* across clock edges and kicks floating stack nodes past the rails.
.options num_threads=1 method=gear
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, one ammeter for each cell
vdda VDDA 0 {vdd}
vamp_ramp VDDA vdd_ramp 0
vamp_comp VDDA vdd_comp 0
vamp_toggle VDDA vdd_toggle 0

* enables with real edges through a source impedance, then power-down at 68 us
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 68u {vdd} 68.001u 0)
ren en_src en 1k
vosc osc_en_src 0 pwl(0 0 2u 0 2.001u {vdd} 67.9u {vdd} 67.901u 0)
rosc osc_en_src osc_en 1k

* Stand-ins for the reference taps give 100 nA with 10 GOhm of output resistance
* to a fixed 1.8 V, so a supply change moves only the oscillator cells. They
* follow en like the real taps and are off in power-down.
vtap vtap 0 1.8
vtapen tapen 0 pwl(0 0 0.5u 0 1.5u 1 68u 1 68.5u 0)
bpnp vtap veb i=v(tapen)*(100n + (1.8 - v(veb))/10g)
bramp vtap ramp i=v(tapen)*(100n + (1.8 - v(ramp))/10g)
bcomp vtap icomp i=v(tapen)*(100n + (1.8 - v(icomp))/10g)
bshot vtap ishot i=v(tapen)*(100n + (1.8 - v(ishot))/10g)

* oscillator and the buffer that osc drives
xpnp veb 0 pnp_ref
xramp vdd_ramp 0 en osc_en ramp ishot trip shot_gate ramp
xcomp vdd_comp 0 en ramp veb icomp trip comparator
xtog vdd_toggle 0 en trip shot_gate osc toggle
xbuf osc 0 0 VDDA VDDA osc_buf sky130_fd_sc_hd__buf_1
cbuf osc_buf 0 5f

* estimated wire loads
cw_ramp ramp 0 10f
cw_veb veb 0 10f
cw_icomp icomp 0 15f
cw_ishot ishot 0 15f
cw_shot_gate shot_gate 0 5f
cw_trip trip 0 5f
cw_osc osc 0 10f
cw_en en 0 30f
cw_osc_en osc_en 0 20f

.save v(osc) v(ramp) v(veb) v(trip) v(xramp.rst) v(vdda) i(vdda) i(vamp_ramp) i(vamp_comp) i(vamp_toggle)

.control
set num_threads=1
tran 20n 72u

* thresholds
let half = 0.5*v(vdda)[0]
let sep = v(ramp) - v(veb)
let ok = 1

* pair every trip before power-down with its osc edge
let t_osc = vector(16)
let t_ramp = vector(16)
let n = 0
let k = 0
while k < 16
  let kk = k + 1
  let tx = -1
  let ty = -1
  meas tran tx when v(osc)=$&half td=2u cross=$&kk
  meas tran ty when sep=0 td=2u rise=$&kk
  if ty > 0
    if ty < 67.5e-6
      let n = kk
    end
  end
  let t_osc[k] = tx
  let t_ramp[k] = ty
  let k = k + 1
end

* reject a missed trip, a double edge or a late edge
let delay = vector(n)
let k = 0
while k < n
  let delay[k] = t_osc[k] - t_ramp[k]
  let k = k + 1
end
if n < 6
  let ok = 0
end
if vecmin(delay) < 0
  let ok = 0
end
if vecmax(delay) > 1e-6
  let ok = 0
end
let tx = -1
let kk = n + 1
meas tran tx when v(osc)=$&half td=2u cross=$&kk
let t_next = t_ramp[n]
if t_next < 0
  let t_next = 68e-6
end
if tx > 0
  if tx < t_next
    let ok = 0
  end
end

* sample the ramp 2 ns before each reset ends, then extrapolate the charging line
* back to the 50 % point of the reset's falling edge to include the switch charge
let v_rest = vector(4)
let v_start = vector(4)
let k = 0
while k < 4
  let kk = k + 2
  let tf = -1
  meas tran tf when v(xramp.rst)=$&half fall=$&kk
  if tf < 0
    let ok = 0
  end
  let tr = tf - 2n
  let ta = tf + 20n
  let tb = tf + 220n
  let vr = -1
  let va = -1
  let vb = -1
  meas tran vr find v(ramp) at=$&tr
  meas tran va find v(ramp) at=$&ta
  meas tran vb find v(ramp) at=$&tb
  let v_rest[k] = vr
  let v_start[k] = va - (vb - va)/10
  let k = k + 1
end

* time the reset pulse and the trip pulse that clocks the toggle
let w_on = -1
let w_off = -1
let w_trip = -1
meas tran w_on when v(xramp.rst)=$&half rise=2
meas tran w_off when v(xramp.rst)=$&half fall=3
meas tran w_trip when v(trip)=$&half fall=2
if w_on < 0
  let ok = 0
end
if w_off < w_on
  let ok = 0
end
if w_trip < w_off
  let ok = 0
end

* average the supply currents over whole periods
let t_first = t_osc[0]
let t_last = t_osc[n - 1]
let iavg = 1
let iramp = 1
let icomp = 1
let itoggle = 1
meas tran iavg avg i(vdda) from=$&t_first to=$&t_last
meas tran iramp avg i(vamp_ramp) from=$&t_first to=$&t_last
meas tran icomp avg i(vamp_comp) from=$&t_first to=$&t_last
meas tran itoggle avg i(vamp_toggle) from=$&t_first to=$&t_last
if iavg > 0
  let ok = 0
end

* power-down current of the oscillator cells once settled
let icells = i(vamp_ramp) + i(vamp_comp) + i(vamp_toggle)
let ioff = 1
meas tran ioff avg icells from=70u to=72u
if ioff = 1
  let ok = 0
end

* print the figures only when every measure ran
if ok = 1
  let period_us = (t_last - t_first)/(n - 1)*1e6
  let td_ns = mean(delay)*1e9
  let td_max_ns = vecmax(delay)*1e9
  let ramp_rest_mv = vecmax(abs(v_rest))*1e3
  let ramp_start_mv = mean(v_start)*1e3
  let shot_ns = (w_off - w_on)*1e9
  let trip_ns = (w_trip - w_on)*1e9
  let i_vdda_na = -iavg*1e9
  let i_ramp_na = iramp*1e9
  let i_comp_na = icomp*1e9
  let i_toggle_na = itoggle*1e9
  let i_off_na = ioff*1e9
  echo trips = $&n
  echo period_us = $&period_us
  echo td_ns = $&td_ns
  echo td_max_ns = $&td_max_ns
  echo ramp_rest_mv = $&ramp_rest_mv
  echo ramp_start_mv = $&ramp_start_mv
  echo shot_ns = $&shot_ns
  echo trip_ns = $&trip_ns
  echo i_vdda_na = $&i_vdda_na
  echo i_ramp_na = $&i_ramp_na
  echo i_comp_na = $&i_comp_na
  echo i_toggle_na = $&i_toggle_na
  echo i_off_na = $&i_off_na
else
  echo oscillator measures failed
end
.endc
.end
