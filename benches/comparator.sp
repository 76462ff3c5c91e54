GIRTH comparator delay on the ramp

.include $ROOT/cells/girth_analog.spice
.options num_threads=1

* supply and host levels, trim word 16
* The first run is at the corner's own supply.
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

.save v(vdda) v(osc) v(xdut.ramp) v(xdut.veb)
* Through the wake nostepsizelimit frees the step, and a stop every microsecond bounds it; the
* 20 ns cap returns a microsecond before osc_en. KLU solves each point in about two thirds of the
* time.
.options klu
.tran 20n 100u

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
meas tran trip_nominal when v(xdut.ramp)=v(xdut.veb) rise=3
meas tran edge_nominal when v(osc)=$&half cross=1 td=$&trip_nominal
let td_nominal = (edge_nominal - trip_nominal) * 1e9
set td_nominal_text = "$&td_nominal"

* The slow and fast corners sit at an end of the supply range, so their first run stands for
* that end and is not repeated.
let run_low = abs(supply_level - 1.62) gt 1m
let run_high = abs(supply_level - 1.98) gt 1m
set run_low_text = "$&run_low"
set run_high_text = "$&run_high"
set td_low_text = "$&td_nominal"
set td_high_text = "$&td_nominal"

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
  meas tran trip_low when v(xdut.ramp)=v(xdut.veb) rise=3
  meas tran edge_low when v(osc)=0.81 cross=1 td=$&trip_low
  let td_low = (edge_low - trip_low) * 1e9
  set td_low_text = "$&td_low"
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
  meas tran trip_high when v(xdut.ramp)=v(xdut.veb) rise=3
  meas tran edge_high when v(osc)=0.99 cross=1 td=$&trip_high
  let td_high = (edge_high - trip_high) * 1e9
  set td_high_text = "$&td_high"
end

let td_198_ns = $td_high_text
let td_162_ns = $td_low_text
let td_ns = $td_nominal_text
let td_change_ns_per_v = abs(td_198_ns - td_162_ns) / 0.36
echo "td_ns = $&td_ns"
echo "td_162_ns = $&td_162_ns"
echo "td_198_ns = $&td_198_ns"
echo "td_change_ns_per_v = $&td_change_ns_per_v"
.endc
.end
