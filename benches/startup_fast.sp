GIRTH start-up on a 10 us supply ramp

.include $ROOT/cells/girth_analog.spice
.options num_threads=1 klu
.param start=5u
.param rise=10u
.param off=200u
.param step={off + 20u}
.param stop=370u

* Ramp the supply with the enable following it through 10 kOhm, then power down and step the
* enable, so that one copy gives both the ramp's current and the value an enable step settles to.
vdda supply 0 pwl(0 0 {start} 0 {start+rise} {vdd})
ven en_source 0 pwl(0 0 {start} 0 {start+rise} {vdd} {off} {vdd} {off+0.1u} 0 {step} 0 {step+0.1u} {vdd})
ren en_source en 10k
rosc_en 0 osc_en 1k
rtrim4 supply trim4 10k
xdut supply 0 en osc_en 0 0 0 0 trim4 osc girth_analog
xload osc 0 0 supply supply osc_load sky130_fd_sc_hd__buf_1

* carry the supply's arrival and the power-down time into the control block as voltages
vsupply_mark supply_mark 0 {start+rise}
voff_mark off_mark 0 {off}

* read the reference as the current into pnp_ref, the untrimmed copy that the core's ipnp port feeds
.save i(v.xdut.vpnp) v(supply_mark) v(off_mark)
.tran 0.1u {stop} 0 0.5u

.control
run
let iref = i(v.xdut.vpnp)
let tstop = time[length(time) - 1]
let tfrom = tstop - 10u
meas tran iref_final avg iref from=tfrom to=tstop

let supply_at_final = v(supply_mark)[0]
let enable_fall = v(off_mark)[0]
let ramp_from = enable_fall - 10u
meas tran iref_ramp_end avg iref from=ramp_from to=enable_fall

* take the last sample before power-down outside 1 % of final; a current that never settles gives the power-down time
let late = time * (abs(iref / iref_final - 1) gt 0.01) * (time lt enable_fall)
meas tran t_settle max late
let settle_us = (t_settle - supply_at_final) * 1e6

* report zero when the current settled while the supply was still rising
if settle_us < 0
  let settle_us = 0
end
let iref_na = iref_final * 1e9
let ramp_end_error_pct = 100 * (iref_ramp_end / iref_final - 1)
print iref_na ramp_end_error_pct settle_us
.endc
.end
