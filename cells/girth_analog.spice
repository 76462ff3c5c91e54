* GIRTH analog

.include girth_core.spice

.subckt girth_analog VDDA VSSA en osc_en trim0 trim1 trim2 trim3 trim4 osc

* reference and its start-up
xcore VDDA VSSA pgate pgate pbias pcas nbias mi_gate wi_gate trim0 trim1 trim2 trim3 trim4 ramp veb icomp ishot
+ girth_core
xstart VDDA VSSA en pgate pbias pcas nbias mi_gate wi_gate startup

* oscillator
xpnp veb VSSA pnp_ref
xramp VDDA VSSA en osc_en ramp ishot trip shot_gate ramp
xcomp VDDA VSSA en ramp veb icomp trip comparator
xtoggle VDDA VSSA en trip shot_gate osc toggle

* estimated wire loads
xwires VSSA pgate pbias pcas nbias ramp veb icomp ishot trip shot_gate osc en osc_en girth_wires

.ends girth_analog

* Wire capacitance is estimated at about 0.1 fF/um of metal over the expected route lengths
* between blocks. A drawn block drops its own nets from this list.
.subckt girth_wires VSSA pgate pbias pcas nbias ramp veb icomp ishot trip shot_gate osc en osc_en
cpgate pgate VSSA 20f
cpbias pbias VSSA 30f
cpcas pcas VSSA 20f
cnbias nbias VSSA 10f
cramp ramp VSSA 10f
cveb veb VSSA 10f
cicomp icomp VSSA 15f
cishot ishot VSSA 15f
ctrip trip VSSA 5f
cshot_gate shot_gate VSSA 5f
cosc osc VSSA 10f
cen en VSSA 30f
cosc_en osc_en VSSA 20f
.ends girth_wires
