GIRTH recovery from a supply dip with the enable high

.include $ROOT/cells/girth_analog.spice
.options num_threads=1 klu
* KLU, because the default solver needs many iterations a point while the supply is near zero

* dip cases, each with 1 us edges: 1 to 0.6 V, 2 to 0 V and 3 to 1.2 V for 5 us, 4 to 0.6 V for
* 5 us with a 50 us return, 5 to 0.9 V for 20 us
.param dip_case=1
.param dip_level={dip_case == 2 ? 0 : dip_case == 3 ? 1.2 : dip_case == 5 ? 0.9 : 0.6}
.param hold={dip_case == 5 ? 20u : 5u}
.param back={dip_case == 4 ? 50u : 1u}
.param dip=150u
.param stop={dip + 1u + hold + back + 200u}

* supply ramp at 5 us and the dip at 150 us; the enable follows the supply through 10 kOhm, trim word 16
vsupply supply 0 pwl(0 0 5u 0 15u {vdd} {dip} {vdd} {dip+1u} {dip_level} {dip+1u+hold} {dip_level} {dip+1u+hold+back} {vdd})
ren supply en 10k
rosc_en 0 osc_en 1k
rtrim4 supply trim4 10k
xdut supply 0 en osc_en 0 0 0 0 trim4 osc girth_analog
xload osc 0 0 supply supply osc_load sky130_fd_sc_hd__buf_1

* carry the supply's return into the control block as a voltage
vreturn_mark return_mark 0 {dip+1u+hold+back}

* read the reference as the current into pnp_ref, the untrimmed copy that the core's ipnp port feeds
.save i(v.xdut.vpnp) v(return_mark)
.tran 0.1u {stop} 0 0.5u

.control
run
let ipnp = i(v.xdut.vpnp)
let tstop = time[length(time) - 1]
let tfrom = tstop - 10u

* judge the copy against its own settled current before the dip
meas tran ipnp_before avg ipnp from=140u to=150u
meas tran ipnp_earlier avg ipnp from=130u to=140u
if abs(ipnp_earlier / ipnp_before - 1) > 0.002
  echo "error: the reference had not settled before the dip"
  quit 1
end

let returned = v(return_mark)[0]

* take the last sample outside 1 % after the return; a copy still outside at the end counts the whole window
let err = abs(ipnp / ipnp_before - 1)
let late = time * (err gt 0.01)
meas tran t_late max late
meas tran end_err max err from=tfrom to=tstop
let recovery_us = (t_late - returned) * 1e6
if end_err > 0.01
  let recovery_us = (tstop - returned) * 1e6
end

* report zero when the copy settled while its supply was still returning
if recovery_us < 0
  let recovery_us = 0
end
let ipnp_na = ipnp_before * 1e9
let end_na = ipnp[length(ipnp) - 1] * 1e9
print ipnp_na end_na recovery_us
.endc
.end
