GIRTH pnp_ref emitter voltage at the untrimmed tap current

.options num_threads=1

* untrimmed tap current
* The whole circuit's wake bench reads this tap at 106 to 120 nA over the corners. The source
* sits at the middle, 113 nA, and sweeps to both ends, which moves V_EB by kT/q ln(120/106),
* about 3 mV. The tap is a cascoded pfet mirror, so an ideal source stands for it.
ibias 0 veb dc 113n

* block under test
* The next stage is the comparator's veb input, a lone nfet gate that draws no DC current, so
* it cannot move V_EB and is left out of this DC bench.
xdut veb 0 pnp_ref

.save v(veb)
.dc ibias 106n 120n 7n

.control
run

* check that the sweep gave its three points
let points = length(v(veb))
if points ne 3
  echo "pnp_ref_block: the bias sweep gave $&points points, not 3"
  quit 1
end

* read V_EB at the middle and both ends of the tap range
let sweep = v(veb)
let veb_low = sweep[0]
let veb_middle = sweep[1]
let veb_high = sweep[2]
let spread_mv = (veb_high - veb_low) * 1000
echo "pnp_ref_block: V_EB moves $&spread_mv mV from 106 to 120 nA"
echo "veb = $&veb_middle"
.endc
.end
