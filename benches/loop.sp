GIRTH reference OTA loop phase margin

* The loop is opened at the OTA output, where it passes both the MI and the WI
* path, by Middlebrook's double injection (a voltage run and a current run), so
* that the core line keeps its own load and the return ratio is exact.
.include $ROOT/cells/girth_analog.spice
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
ren hi en 10k

* reference core with the probe between its OTA output and gate line
xcore VDDA VSSA otaout pgate pbias pcas nbias mi_gate wi_gate trim0 trim1 trim2 trim3 trim4 iramp ipnp icomp ishot
+ girth_core
vinj otaout pgate dc 0 ac 0
iinj VSSA pgate dc 0 ac 0
xstart VDDA VSSA en pgate pbias pcas nbias mi_gate wi_gate startup

* next stages and wire loads as in girth_analog, with the ramp held at zero; the
* untrimmed tap's current is read in vipnp
rosc_en VSSA osc_en 1k
vipnp ipnp veb dc 0
xpnp veb VSSA pnp_ref
xramp VDDA VSSA en osc_en iramp ishot trip shot_gate ramp
xcomp VDDA VSSA en iramp veb icomp trip comparator
xtoggle VDDA VSSA en trip shot_gate osc toggle
xwires VSSA pgate pbias pcas nbias iramp veb icomp ishot trip shot_gate osc en osc_en girth_wires

* Hold the gate line at its running level below VDDA through a large inductor, which is a short
* for the operating point and open for the loop. The self-biased core has a zero-current
* point and, at low gate voltages, a latched high-current one, and node sets did not pick
* the running point at every corner. The hold level is found below, where the hold
* carries no current, so the operating point is the free one.
vhold VDDA hold 1.0
lhold hold pgate 1e12

.save v(otaout) v(pgate) i(vinj) i(vipnp) i(vhold)

.control
* find the running level where the hold carries no current, between the latched and the dead points
dc vhold 1.3 0.7 -5m
meas dc hold_level when i(vhold)=0 cross=1
alter vhold = $&hold_level

* check the operating point
op
let ipnp_na = i(vipnp) * 1e9
let hold_na = i(vhold) * 1e9
print ipnp_na hold_na

* voltage injection
alter vinj acmag = 1
ac dec 40 10 100meg
let tv = -v(otaout) / v(pgate)

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 100meg
let ti = -i(vinj) / (i(vinj) + 1)

* combine both runs into the return ratio
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tloop)
let tphase = 180 / pi * cph(tloop)
meas ac unity_hz when tdb=0 fall=1
meas ac phase_deg find tphase at=unity_hz
meas ac dc_gain_db find tdb at=10
let phase_margin_deg = 180 + phase_deg
print unity_hz dc_gain_db

* report a margin only when the point found is the running one
if op1.ipnp_na > 20
  print phase_margin_deg
else
  echo "loop: operating point carries no reference current"
end
.endc
.end
