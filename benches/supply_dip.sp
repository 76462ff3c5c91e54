GIRTH recovery from supply dips with the enable high

.include $ROOT/cells/girth_analog.spice
.options num_threads=1 klu
* KLU, because the default solver needs many iterations a point while the supply is near zero
.param ramp_start=5u
.param ramp_end=15u
.param dip=150u
.param stop=400u

* one analog block on its own supply; the enable follows that supply through 10 kOhm, trim word 16
.subckt dip_copy supply
ren supply en 10k
rosc_en 0 osc_en 1k
rtrim4 supply trim4 10k
xdut supply 0 en osc_en 0 0 0 0 trim4 osc girth_analog
xload osc 0 0 supply supply osc_load sky130_fd_sc_hd__buf_1
.ends dip_copy

* copy A: supply ramp and no dip, gives the final current
va supply_a 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
xa supply_a dip_copy

* copies B to E: 5 us dips with 1 us edges to 0.6, 0 and 1.2 V, and one to 0.6 V that returns over 50 us
vb supply_b 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd} {dip} {vdd} {dip+1u} 0.6 {dip+6u} 0.6 {dip+7u} {vdd})
vc supply_c 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd} {dip} {vdd} {dip+1u} 0 {dip+6u} 0 {dip+7u} {vdd})
vd supply_d 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd} {dip} {vdd} {dip+1u} 1.2 {dip+6u} 1.2 {dip+7u} {vdd})
ve supply_e 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd} {dip} {vdd} {dip+1u} 0.6 {dip+6u} 0.6 {dip+56u} {vdd})
xb supply_b dip_copy
xc supply_c dip_copy
xd supply_d dip_copy
xe supply_e dip_copy

* Read the reference as the emitter current of pnp_ref, the untrimmed copy that the core's ipnp
* port feeds. pnp_ref stays a schematic cell, so the probe holds once girth_core is extracted.
.save @q.xa.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.save @q.xb.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.save @q.xc.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.save @q.xd.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.save @q.xe.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.tran 0.1u {stop} 0 0.5u

.control
run
let tstop = time[length(time) - 1]
let tfrom = tstop - 10u
let ia = @q.xa.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
meas tran ipnp_final avg ia from=tfrom to=tstop

* take each copy from the supply back at its final value to its last sample outside 1 % of final
let return_fast = 150u + 7u
let return_slow = 150u + 56u

let ib = @q.xb.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let err_b = abs(ib / ipnp_final - 1)
let late_b = time * (err_b gt 0.01)
meas tran t_b max late_b
meas tran end_err_b max err_b from=tfrom to=tstop
let dip_0v6_us = (t_b - return_fast) * 1e6

let ic = @q.xc.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let err_c = abs(ic / ipnp_final - 1)
let late_c = time * (err_c gt 0.01)
meas tran t_c max late_c
meas tran end_err_c max err_c from=tfrom to=tstop
let dip_0v0_us = (t_c - return_fast) * 1e6

let id = @q.xd.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let err_d = abs(id / ipnp_final - 1)
let late_d = time * (err_d gt 0.01)
meas tran t_d max late_d
meas tran end_err_d max err_d from=tfrom to=tstop
let dip_1v2_us = (t_d - return_fast) * 1e6

let ie = @q.xe.xdut.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let err_e = abs(ie / ipnp_final - 1)
let late_e = time * (err_e gt 0.01)
meas tran t_e max late_e
meas tran end_err_e max err_e from=tfrom to=tstop
let dip_slow_us = (t_e - return_slow) * 1e6

* a copy still out of 1 % at the end never recovered, so it counts the whole window after its return
let window_fast_us = (tstop - return_fast) * 1e6
let window_slow_us = (tstop - return_slow) * 1e6
if end_err_b > 0.01
  let dip_0v6_us = window_fast_us
end
if end_err_c > 0.01
  let dip_0v0_us = window_fast_us
end
if end_err_d > 0.01
  let dip_1v2_us = window_fast_us
end
if end_err_e > 0.01
  let dip_slow_us = window_slow_us
end

* report zero when a copy settled while its supply was still returning
if dip_slow_us < 0
  let dip_slow_us = 0
end

* print each case and the worst
let recovery_us = dip_0v6_us
if dip_0v0_us > recovery_us
  let recovery_us = dip_0v0_us
end
if dip_1v2_us > recovery_us
  let recovery_us = dip_1v2_us
end
if dip_slow_us > recovery_us
  let recovery_us = dip_slow_us
end
let ipnp_na = ipnp_final * 1e9
let end_0v6_na = ib[length(ib) - 1] * 1e9
let end_0v0_na = ic[length(ic) - 1] * 1e9
let end_1v2_na = id[length(id) - 1] * 1e9
let end_slow_na = ie[length(ie) - 1] * 1e9
print ipnp_na end_0v6_na end_0v0_na end_1v2_na end_slow_na
print dip_0v6_us dip_0v0_us dip_1v2_us dip_slow_us recovery_us
.endc
.end
