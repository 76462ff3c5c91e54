GIRTH analog power-down current

.include $ROOT/cells/girth_analog.spice
.options num_threads=1

* supply, enables low, trim word 16
vsupply vdda 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
ren low en 1k
rosc_en low osc_en 1k
rtrim0 low trim0 10k
rtrim1 low trim1 10k
rtrim2 low trim2 10k
rtrim3 low trim3 10k
rtrim4 high trim4 10k

* circuit and its logic load
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xload osc 0 0 vdda vdda osc_load sky130_fd_sc_hd__buf_1

.save i(vsupply)
.tran 100n 100u

.control
run
meas tran supply_current avg i(vsupply) from=80u to=100u
let current_na = -supply_current * 1e9
echo "current_na = $&current_na"
.endc
.end
