GIRTH start-up on a 10 us supply ramp

.include $ROOT/cells/girth_analog.spice
.options num_threads=1 klu
.param rise=10u
.param start=5u
.param stop=200u

* copy A: supply on, enable step at 5 us, gives the final current
vdda supply_a 0 {vdd}
vena en_source_a 0 pwl(0 0 5u 0 5.1u {vdd})
rena en_source_a en_a 10k
rosc_ena 0 osc_en_a 1k
rtrim4a supply_a trim4_a 10k
xduta supply_a 0 en_a osc_en_a 0 0 0 0 trim4_a osc_a girth_analog
xloada osc_a 0 0 supply_a supply_a osc_load_a sky130_fd_sc_hd__buf_1

* copy B: supply ramp with the enable tied high, trim word 16 as in copy A
vddb supply_b 0 pwl(0 0 {start} 0 {start+rise} {vdd})
renb supply_b en_b 10k
rosc_enb 0 osc_en_b 1k
rtrim4b supply_b trim4_b 10k
xdutb supply_b 0 en_b osc_en_b 0 0 0 0 trim4_b osc_b girth_analog
xloadb osc_b 0 0 supply_b supply_b osc_load_b sky130_fd_sc_hd__buf_1

* Read the reference as the emitter current of pnp_ref, the untrimmed bias-line copy that the
* core's ipnp port feeds. pnp_ref stays a schematic cell when girth_core is extracted.
.save @q.xduta.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] @q.xdutb.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.tran 0.1u {stop} 0 0.5u

.control
run
let ia = @q.xduta.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let ib = @q.xdutb.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let tstop = time[length(time) - 1]
let tfrom = tstop - 10u
meas tran iref_final avg ia from=tfrom to=tstop
meas tran iref_ramp_end avg ib from=tfrom to=tstop

* take the last sample outside 1 % of final; a copy that never settles gives the window's end
let late = time * (abs(ib / iref_final - 1) gt 0.01)
meas tran t_settle max late
let supply_at_final = 5u + 10u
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
