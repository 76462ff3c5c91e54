GIRTH analog active power

.include $ROOT/cells/girth_analog.spice
.options num_threads=1

* supply and host levels, trim word 16
vsupply vdda 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k
vosc_en osc_en_source 0 pwl(0 0 60u 0 60.002u {vdd})
rosc_en osc_en_source osc_en 1k
vlow low 0 0
vhigh high 0 {vdd}
rtrim0 low trim0 10k
rtrim1 low trim1 10k
rtrim2 low trim2 10k
rtrim3 low trim3 10k
rtrim4 high trim4 10k

* circuit and its logic load
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xload osc 0 0 vdda vdda osc_load sky130_fd_sc_hd__buf_1

.save v(osc) v(vdda) i(vsupply)
* Through the wake nostepsizelimit frees the step, and a stop every microsecond bounds it; the
* 20 ns cap returns a microsecond before osc_en. KLU solves each point in about two thirds of the
* time.
.options klu
.tran 20n 200u

.control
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
meas tran edge_last when v(osc)=$&half cross=11
meas tran supply_current avg i(vsupply) from=$&edge_first to=$&edge_last
let active_uw = -supply_current * supply_level * 1e6
let current_na = -supply_current * 1e9
echo "active_uw = $&active_uw"
echo "current_na = $&current_na"
.endc
.end
