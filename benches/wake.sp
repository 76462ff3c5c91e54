GIRTH reference wake from enable

.include $ROOT/cells/girth_core.spice
.options num_threads=1

* supplies and static inputs
vdd vdd_src 0 {vdd}
rdd vdd_src VDDA 1
vss VSSA 0 0
vhi hi 0 {vdd}
rt0 VSSA trim0 10k
rt1 VSSA trim1 10k
rt2 VSSA trim2 10k
rt3 VSSA trim3 10k
rt4 hi trim4 10k

* enable step at 10 us with a 100 ns edge through 10 kOhm
ven en_src 0 pwl(0 0 10u 0 10.1u {vdd})
ren en_src en 10k

* device under test
xcore VDDA VSSA pgate pbias pcas nbias mi_gate trim0 trim1 trim2 trim3 trim4 iramp ipnp icomp ishot girth_core
xstart VDDA VSSA en pgate pbias pcas nbias mi_gate startup

* next stages: pnp diode, two nfet diodes, ramp cap held by its reset switch
xq VSSA VSSA ipnp sky130_fd_pr__pnp_05v5_W3p40L3p40
xncomp icomp icomp VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnshot ishot ishot VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcramp iramp VSSA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
xreset iramp hi VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Take the ramp and pnp currents at the mirror's output devices, the fixed block's
* cascode and the five bit switches for the ramp. The reset switch's own current lags
* them by up to 1 % for about 100 us at ss, 0 degC, while the ramp node holds still.
.save @m.xcore.xmi.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xmirror.xmfixed_out.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmirror.xmbit0_out.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmirror.xmbit1_out.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmirror.xmbit2_out.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmirror.xmbit3_out.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmirror.xmbit4_out.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmirror.xmipnp_out.msky130_fd_pr__pfet_01v8[id]
.tran 0.1u 310u 0 0.5u

.control
run
let iref = @m.xcore.xmi.xm1.msky130_fd_pr__nfet_01v8[id]
let iramp = @m.xcore.xmirror.xmfixed_out.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmirror.xmbit0_out.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmirror.xmbit1_out.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmirror.xmbit2_out.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmirror.xmbit3_out.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmirror.xmbit4_out.msky130_fd_pr__pfet_01v8[id]
let ipnp = @m.xcore.xmirror.xmipnp_out.msky130_fd_pr__pfet_01v8[id]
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
