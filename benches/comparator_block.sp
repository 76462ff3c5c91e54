GIRTH comparator block delay on the ramp

.include $ROOT/build/netlist/sub/toggle.spice
.options num_threads=1

* supply, and the enable edge from the control logic
vsupply vdda 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k
cen en 0 30f

* V_EB of pnp_ref at 100 nA (0.672, 0.616 and 0.523 V at 0, 27 and 70 degC) behind the pnp's
* small-signal resistance, V_T over 100 nA
bveb veb_source 0 v = 0.616 - 2.1083m * (temper - 27) - 1.2674u * (temper - 27) * (temper - 27)
rveb veb_source veb 260k
cveb veb 0 10f

* The core's icomp and ishot taps read 106, 112 and 120 nA at ss 0 degC, tt 27 degC and ff
* 70 degC in the wake bench on the schematics at word 16. Both take the lowest, since less
* bias is slower.
iicomp vdda icomp 106n
cicomp icomp 0 15f

* The ramp, 1.04 pF with the core tap and the wiring, charges at 83 nA (80 mV/us). A switch
* holds it 150 mV below V_EB while the comparator wakes and lets go at 3 us. The trim sets the
* same charge time at every process corner, so the slope is the typical one everywhere.
cramp ramp 0 1.04p
iramp 0 ramp 83n
bstart start 0 v = v(veb_source) - 0.15
vrelease release 0 pwl(0 1 3u 1 3.001u 0)
shold start ramp release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* comparator and its next stage, the toggle, wired as girth_analog wires them, with shot_gate
* held by the diode of the ramp block's ishot mirror, one W 1 L 2 unit on the tap current
xcomp vdda 0 en ramp veb icomp trip comparator
xtoggle vdda 0 en trip shot_gate osc toggle
ishot vdda shot_gate 106n
xshot shot_gate shot_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ctrip trip 0 5f
cshot_gate shot_gate 0 5f
cosc osc 0 10f

.save v(vdda) v(ramp) v(veb) v(trip)
.tran 5n 6u 0 5n

.control
run

* A failed measure keeps its old value, so each starts below zero.
let supply_level = -1
let crossing = -1
let edge = -1
meas tran supply_level avg v(vdda) from=0.5u to=1u
let half = supply_level / 2
meas tran crossing when v(ramp)=v(veb) rise=1 td=3u
meas tran edge when v(trip)=$&half rise=1 td=3u
if supply_level < 0
  echo "error: no supply level"
  quit 1
end
if crossing < 0
  echo "error: the ramp did not cross V_EB"
  quit 1
end
if edge < 0
  echo "error: trip did not rise after the release"
  quit 1
end

let td_ns = (edge - crossing) * 1e9
let veb_mv = v(veb)[0] * 1e3
echo "veb_mv = $&veb_mv"
echo "td_ns = $&td_ns"
.endc
.end
