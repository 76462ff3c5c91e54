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

* Take the ramp and pnp currents at the mirror's output devices, the fixed block's
* cascode and the five bit switches for the ramp. The reset switch's own current lags
* them by up to 1 % for about 100 us at ss, 0 degC, while the ramp node holds still.
.save @m.xdut.xcore.xmi.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xmirror.xmfixed_out.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xmirror.xmbit0_out.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xmirror.xmbit1_out.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xmirror.xmbit2_out.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xmirror.xmbit3_out.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xmirror.xmbit4_out.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xmirror.xmipnp_out.msky130_fd_pr__pfet_01v8[id]
.tran 0.1u 310u 0 0.5u

.control
run
let iref = @m.xdut.xcore.xmi.xm1.msky130_fd_pr__nfet_01v8[id]
let iramp = @m.xdut.xcore.xmirror.xmfixed_out.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmbit0_out.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmbit1_out.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmbit2_out.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmbit3_out.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror.xmbit4_out.msky130_fd_pr__pfet_01v8[id]
let ipnp = @m.xdut.xcore.xmirror.xmipnp_out.msky130_fd_pr__pfet_01v8[id]
meas tran iref_final avg iref from=290u to=310u
meas tran iramp_final avg iramp from=290u to=310u
meas tran ipnp_final avg ipnp from=290u to=310u
let eref = abs(iref/iref_final - 1)
let eramp = abs(iramp/iramp_final - 1)
let epnp = abs(ipnp/ipnp_final - 1)
meas tran t_ref when eref=0.01 cross=last
meas tran t_ramp when eramp=0.01 cross=last
meas tran t_pnp when epnp=0.01 cross=last
let wake_us = (t_ref - 10u) * 1e6
let wake_ramp_us = (t_ramp - 10u) * 1e6
let wake_pnp_us = (t_pnp - 10u) * 1e6
let iref_na = iref_final * 1e9
let iramp_na = iramp_final * 1e9
let ipnp_na = ipnp_final * 1e9
print iref_na iramp_na ipnp_na
print wake_us wake_ramp_us wake_pnp_us
.endc
.end
