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

* reference core as in girth_core, with the probe between the OTA and the core line
xwi wi_gate vref VSSA scm_wi
xmi mi_gate vx VSSA scm_mi
xota VDDA VSSA tail vx vref otaout ota
vinj otaout pgate dc 0 ac 0
iinj VSSA pgate dc 0 ac 0
xmirror VDDA VSSA pgate wi_gate mi_gate tail nbias pbias pcas trim0 trim1 trim2 trim3 trim4
+ iramp ipnp icomp ishot pmirror
xstart VDDA VSSA en pgate pbias pcas nbias mi_gate startup

* next stages and wire loads as in girth_analog, with the ramp held at zero
rosc_en VSSA osc_en 1k
xpnp ipnp VSSA pnp_ref
xramp VDDA VSSA en osc_en iramp ishot trip shot_gate ramp
xcomp VDDA VSSA en iramp ipnp icomp trip comparator
xtoggle VDDA VSSA en trip shot_gate osc toggle
xwires VSSA pgate pbias pcas nbias iramp ipnp icomp ishot trip shot_gate osc en osc_en girth_wires

* Pick the running operating point over the zero-current one. The nodes set here
* sit a gate voltage above VSSA and do not move with the supply. A cleared kick
* lets the start-up hold its sense node at VDDA.
.nodeset v(mi_gate)=0.7 v(wi_gate)=0.55 v(vx)=0.09 v(vref)=0.09 v(nbias)=0.55 v(tail)=1.1
.nodeset v(xota.left)=0.45 v(xota.right)=0.45 v(xstart.kick)=0

.save v(otaout) v(pgate) i(vinj) @m.xmi.xm1.msky130_fd_pr__nfet_01v8[id]

.control
* check the operating point
op
let iref_na = @m.xmi.xm1.msky130_fd_pr__nfet_01v8[id] * 1e9
print iref_na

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
if op1.iref_na > 20
  print phase_margin_deg
else
  echo "loop: operating point carries no reference current"
end
.endc
.end
