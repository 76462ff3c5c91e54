GIRTH wake from enable

.include $ROOT/cells/girth_analog.spice
.options num_threads=1

* supply and static inputs, trim word 16
vsupply vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
rosc_en low osc_en 1k
rtrim0 low trim0 10k
rtrim1 low trim1 10k
rtrim2 low trim2 10k
rtrim3 low trim3 10k
rtrim4 high trim4 10k

* enable step at 10 us with a 100 ns edge through 10 kOhm
ven en_source 0 pwl(0 0 10u 0 10.1u {vdd})
ren en_source en 10k

* whole analog with its logic load; osc_en stays low, so the ramp current runs into the reset switch
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xload osc 0 0 vdda vdda osc_load sky130_fd_sc_hd__buf_1

* Read the reference at its two untrimmed bias-line copies, into pnp_ref (ipnp) and into the
* comparator's bias diode (icomp), through the port sources of girth_analog. It counts as settled
* once both are. The ramp current runs into the reset switch while osc_en is low.
.save i(v.xdut.vpnp) i(v.xdut.vcomp) i(v.xdut.vramp)
.save v(xdut.xstart.kick)
.tran 0.1u 310u 0 0.5u

.control
run
let ipnp = i(v.xdut.vpnp)
let icomp = i(v.xdut.vcomp)
let iramp = i(v.xdut.vramp)
meas tran ipnp_final avg ipnp from=290u to=310u
meas tran icomp_final avg icomp from=290u to=310u
meas tran iramp_final avg iramp from=290u to=310u
meas tran kick_end max v(xdut.xstart.kick) from=290u to=310u

* take the last sample outside 1 % of final; a current that never settles gives the window's end
let late_pnp = time * (abs(ipnp/ipnp_final - 1) gt 0.01)
let late_comp = time * (abs(icomp/icomp_final - 1) gt 0.01)
let late_ramp = time * (abs(iramp/iramp_final - 1) gt 0.01)
meas tran t_pnp max late_pnp
meas tran t_comp max late_comp
meas tran t_ramp max late_ramp
let t_ref = t_pnp
if t_comp > t_ref
  let t_ref = t_comp
end
let wake_us = (t_ref - 10u) * 1e6
let wake_ramp_us = (t_ramp - 10u) * 1e6
let wake_pnp_us = (t_pnp - 10u) * 1e6
let ipnp_na = ipnp_final * 1e9
let icomp_na = icomp_final * 1e9
let iramp_na = iramp_final * 1e9
let kick_end_mv = kick_end * 1e3
print ipnp_na icomp_na iramp_na kick_end_mv
print wake_us wake_ramp_us wake_pnp_us

* keep the currents for the datasheet's wake plot
wrdata wake_currents.dat ipnp icomp iramp
.endc
.end
