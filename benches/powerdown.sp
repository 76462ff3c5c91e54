GIRTH analog power-down current after a conversion

.include $ROOT/cells/girth_analog.spice
.options num_threads=1
.param wake=100u
.param off=150u

* supply and host levels, trim word 16
vsupply vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
rtrim0 low trim0 10k
rtrim1 low trim1 10k
rtrim2 low trim2 10k
rtrim3 low trim3 10k
rtrim4 high trim4 10k

* Enable at 1 us, release the ramp after the 100 us wake wait, and drop both after about six
* periods, as done does at the end of a conversion.
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd} {off} {vdd} {off+2n} 0)
ren en_source en 1k
vosc_en osc_en_source 0 pwl(0 0 {wake} 0 {wake+2n} {vdd} {off} {vdd} {off+2n} 0)
rosc_en osc_en_source osc_en 1k

* circuit and its logic load
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xload osc 0 0 vdda vdda osc_load sky130_fd_sc_hd__buf_1

.save v(osc) v(vdda) i(vsupply) v(xdut.xstart.kick)
* Through the wake, and from 50 us after the enables fall to the end, nostepsizelimit frees the
* step and a stop every microsecond bounds it; the 20 ns cap holds from a microsecond before
* osc_en until then. KLU solves each point in about two thirds of the time.
.options klu
.tran 20n 350u

.control
let free_end = 99u
set nostepsizelimit
let free_time = 1u
stop when time > $&free_time
run
delete all
while free_time lt free_end
  let free_time = free_time + 1u
  stop when time > $&free_time
  resume
  delete all
end
unset nostepsizelimit
stop when time > 200u
resume
delete all
let free_time = 200u
let free_end = 349u
set nostepsizelimit
while free_time lt free_end
  let free_time = free_time + 1u
  stop when time > $&free_time
  resume
  delete all
end
unset nostepsizelimit
resume

* check that the oscillator ran before the disable
meas tran supply_level avg v(vdda) from=1u to=2u
let half = supply_level / 2
meas tran osc_edges_before_off when v(osc)=$&half cross=4

* check that the start-up stays off while the oscillator runs
meas tran kick_running max v(xdut.xstart.kick) from=110u to=149u
let kick_running_mv = kick_running * 1e3
echo "kick_running_mv = $&kick_running_mv"

* Average from 100 to 200 us after the disable. By then the pulled-up lines and the cleared
* nodes have settled, and the current is within 15 % of its value 500 us after the disable and
* still falling. The window ends at half a conversion, so it leans on no decay that a short gap
* between two conversions would not see.
meas tran supply_current avg i(vsupply) from=250u to=350u
let current_na = -supply_current * 1e9
echo "current_na = $&current_na"
.endc
.end
