GIRTH reference start-up on a 1 ms supply ramp

.include $ROOT/cells/girth_core.spice
.options num_threads=1
.param ramp=1m
.param start=5u
.param stop=1.2m

* copy A: supply on, enable step at 5 us, gives the final current
vdda vdda_src 0 {vdd}
rdda vdda_src VDDA_A 1
vena ena_src 0 pwl(0 0 5u 0 5.1u {vdd})
rena ena_src en_A 10k
xcorea VDDA_A 0 pgate_A pbias_A pcas_A nbias_A mi_gate_A 0 0 0 0 VDDA_A iramp_A ipnp_A icomp_A ishot_A girth_core
xstarta VDDA_A 0 en_A pgate_A pbias_A pcas_A nbias_A mi_gate_A startup
xqa 0 0 ipnp_A sky130_fd_pr__pnp_05v5_W3p40L3p40
xncompa icomp_A icomp_A 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnshota ishot_A ishot_A 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrampa iramp_A 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
xreseta iramp_A VDDA_A 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy B: supply ramp with the enable tied high, trim word 16 as in copy A
vddb vddb_src 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
rddb vddb_src VDDA_B 1
renb VDDA_B en_B 10k
xcoreb VDDA_B 0 pgate_B pbias_B pcas_B nbias_B mi_gate_B 0 0 0 0 VDDA_B iramp_B ipnp_B icomp_B ishot_B girth_core
xstartb VDDA_B 0 en_B pgate_B pbias_B pcas_B nbias_B mi_gate_B startup
xqb 0 0 ipnp_B sky130_fd_pr__pnp_05v5_W3p40L3p40
xncompb icomp_B icomp_B 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnshotb ishot_B ishot_B 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrampb iramp_B 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
xresetb iramp_B VDDA_B 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save @m.xcorea.xmi.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcoreb.xmi.xm1.msky130_fd_pr__nfet_01v8[id]
.tran 1u {stop} 0 1u

.control
run
let ia = @m.xcorea.xmi.xm1.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xcoreb.xmi.xm1.msky130_fd_pr__nfet_01v8[id]
let tstop = time[length(time) - 1]
let tfrom = tstop - 10u
meas tran iref_final avg ia from=tfrom to=tstop
meas tran iref_ramp_end avg ib from=tfrom to=tstop
let err = abs(ib / iref_final - 1)
meas tran t_settle when err=0.01 cross=last
let supply_at_final = 5u + 1m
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
