GIRTH oscillator line sensitivity

.include $ROOT/cells/girth_analog.spice
.options num_threads=1

* supply and host levels, trim word 16
* The first run is at the corner's own supply, whose period normalises the change.
.param vline={vdd}
vsupply vdda 0 {vline}
ven en_source 0 pwl(0 0 1u 0 1.002u {vline})
ren en_source en 1k
vosc_en osc_en_source 0 pwl(0 0 60u 0 60.002u {vline})
rosc_en osc_en_source osc_en 1k
vlow low 0 0
vhigh high 0 {vline}
rtrim0 low trim0 10k
rtrim1 low trim1 10k
rtrim2 low trim2 10k
rtrim3 low trim3 10k
rtrim4 high trim4 10k

* circuit and its logic load
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xload osc 0 0 vdda vdda osc_load sky130_fd_sc_hd__buf_1

.save v(vdda) v(osc) v(xdut.ramp) v(xdut.xramp.rst)
* Keep the step short enough to resolve the 30 ns reset, whose end gives the ramp's start voltage.
* Through the wake nostepsizelimit frees the step, and a stop every microsecond bounds it; the
* cap returns a microsecond before osc_en. KLU solves each point in about two thirds of the time.
.options klu
.tran 10n 160u

.control
* The wake of each run steps freely up to this time. Vectors made in the constants plot stay
* visible after each run opens a new plot.
setplot const
let wake_end = 59u

set nostepsizelimit
let wake_time = 1u
stop when time > $&wake_time
run
delete all
while wake_time lt wake_end
  let wake_time = wake_time + 1u
  stop when time > $&wake_time
  resume
  delete all
end
unset nostepsizelimit
resume
meas tran supply_level avg v(vdda) from=1u to=2u
let half = supply_level / 2
meas tran edge_first when v(osc)=$&half cross=3
meas tran edge_last when v(osc)=$&half cross=9
meas tran release_nominal when v(xdut.xramp.rst)=$&half fall=4
meas tran ramp_nominal find v(xdut.ramp) at=$&release_nominal
let period_nominal = (edge_last - edge_first) / 6
let ramp_nominal_mv = ramp_nominal * 1e3

* keep the results as variables, since the next run opens a new plot
set period_nominal_text = "$&period_nominal"
set period_low_text = "$&period_nominal"
set period_high_text = "$&period_nominal"
set ramp_low_text = "$&ramp_nominal_mv"
set ramp_high_text = "$&ramp_nominal_mv"

* The slow and fast corners sit at an end of the supply range, so their first run stands for
* that end and is not repeated.
let run_low = abs(supply_level - 1.62) gt 1m
let run_high = abs(supply_level - 1.98) gt 1m
set run_low_text = "$&run_low"
set run_high_text = "$&run_high"

* run at the bottom of the supply range
if $run_low_text
  alterparam vline=1.62
  reset
  setplot const
  set nostepsizelimit
  let wake_time = 1u
  stop when time > $&wake_time
  run
  delete all
  while wake_time lt wake_end
    let wake_time = wake_time + 1u
    stop when time > $&wake_time
    resume
    delete all
  end
  unset nostepsizelimit
  resume
  meas tran edge_first_low when v(osc)=0.81 cross=3
  meas tran edge_last_low when v(osc)=0.81 cross=9
  meas tran release_low when v(xdut.xramp.rst)=0.81 fall=4
  meas tran ramp_low find v(xdut.ramp) at=$&release_low
  let period_low = (edge_last_low - edge_first_low) / 6
  let ramp_low_mv = ramp_low * 1e3
  set period_low_text = "$&period_low"
  set ramp_low_text = "$&ramp_low_mv"
end

* repeat at the top of the supply range
if $run_high_text
  alterparam vline=1.98
  reset
  setplot const
  set nostepsizelimit
  let wake_time = 1u
  stop when time > $&wake_time
  run
  delete all
  while wake_time lt wake_end
    let wake_time = wake_time + 1u
    stop when time > $&wake_time
    resume
    delete all
  end
  unset nostepsizelimit
  resume
  meas tran edge_first_high when v(osc)=0.99 cross=3
  meas tran edge_last_high when v(osc)=0.99 cross=9
  meas tran release_high when v(xdut.xramp.rst)=0.99 fall=4
  meas tran ramp_high find v(xdut.ramp) at=$&release_high
  let period_high = (edge_last_high - edge_first_high) / 6
  let ramp_high_mv = ramp_high * 1e3
  set period_high_text = "$&period_high"
  set ramp_high_text = "$&ramp_high_mv"
end

let period_nominal = $period_nominal_text
let period_low = $period_low_text
let period_high = $period_high_text
let ramp_start_162_mv = $ramp_low_text
let ramp_start_198_mv = $ramp_high_text
let period_us = period_nominal * 1e6
let period_162_us = period_low * 1e6
let period_198_us = period_high * 1e6
let sensitivity_pct_per_v = abs(period_high - period_low) / period_nominal / 0.36 * 100
echo "period_us = $&period_us"
echo "period_162_us = $&period_162_us"
echo "period_198_us = $&period_198_us"
echo "ramp_start_162_mv = $&ramp_start_162_mv"
echo "ramp_start_198_mv = $&ramp_start_198_mv"
echo "sensitivity_pct_per_v = $&sensitivity_pct_per_v"
.endc
.end
