GIRTH extracted core OTA loop phase margin

* The loop is opened between the core's OTA output and core gate line pins by
* Middlebrook's double injection (a voltage run and a current run), so that the
* gate line keeps its own load and the return ratio is exact. The core is the
* only listed cell, so its next stages come in as their schematic subcircuits.
.include $ROOT/build/netlist/sub/startup.spice
.include $ROOT/build/netlist/sub/pnp_ref.spice
.include $ROOT/build/netlist/sub/ramp.spice
.include $ROOT/build/netlist/sub/comparator.spice
.include $ROOT/build/netlist/sub/toggle.spice
.options num_threads=1

* supplies and static inputs, trim word 16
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

* core with the probe between its OTA output and gate line
xcore VDDA VSSA otaout pgate pbias pcas nbias mi_gate wi_gate trim0 trim1 trim2 trim3 trim4 iramp ipnp icomp ishot
+ girth_core
vinj otaout pgate dc 0 ac 0
iinj VSSA pgate dc 0 ac 0
xstart VDDA VSSA en pgate pbias pcas nbias mi_gate wi_gate startup

* next stages with the ramp held at zero; the untrimmed tap's current is read in vipnp
rosc_en VSSA osc_en 1k
vipnp ipnp veb dc 0
xpnp veb VSSA pnp_ref
xramp VDDA VSSA en osc_en iramp ishot trip shot_gate ramp
xcomp VDDA VSSA en iramp veb icomp trip comparator
xtoggle VDDA VSSA en trip shot_gate osc toggle

* estimated wire loads between the blocks, as in girth_analog without the core's own nets
cramp iramp VSSA 10f
cveb veb VSSA 10f
cicomp icomp VSSA 15f
cishot ishot VSSA 15f
ctrip trip VSSA 5f
cshot_gate shot_gate VSSA 5f
cosc osc VSSA 10f
cen en VSSA 30f
cosc_en osc_en VSSA 20f

* Pick the running operating point over the zero-current one. Most nodes set here
* sit a gate voltage above VSSA; the gate lines sit a gate voltage below the
* supply. A cleared kick lets the start-up hold its sense node at VDDA.
.nodeset v(mi_gate)=0.7 v(nbias)=0.55 v(xcore.wi_gate)=0.55 v(xcore.vx)=0.09 v(xcore.vref)=0.09
.nodeset v(pgate)={vdd-0.95} v(otaout)={vdd-0.95} v(pbias)={vdd-0.95} v(pcas)={vdd-1.15} v(xcore.tail)=1.1
.nodeset v(xcore.xota.left)=0.45 v(xcore.xota.right)=0.45 v(xstart.kick)=0

.save v(otaout) v(pgate) i(vinj) i(vipnp)

.control
* check the operating point
op
let ipnp_na = i(vipnp) * 1e9
print ipnp_na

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
  echo "core_loop: operating point carries no reference current"
end
.endc
.end
