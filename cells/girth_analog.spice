* GIRTH analog

.include girth_core.spice

.subckt girth_analog VDDA VSSA en osc_en trim0 trim1 trim2 trim3 trim4 osc

* reference and its start-up
xcore VDDA VSSA pgate pgate pbias pcas nbias mi_gate wi_gate trim0 trim1 trim2 trim3 trim4 ramp_port veb icomp ishot
+ girth_core
xstart VDDA VSSA en pgate pbias pcas nbias mi_gate wi_gate startup

* oscillator
xpnp pnp_port VSSA pnp_ref
xramp VDDA VSSA en osc_en ramp ishot trip shot_gate ramp
xcomp VDDA VSSA en ramp veb comp_port trip comparator
xtoggle VDDA VSSA en trip shot_gate osc toggle

* Read block currents through these 0 V sources. An extracted block renumbers its devices, so a
* bench never probes a device inside pnp_ref, the comparator or the ramp.
vpnp veb pnp_port 0
vcomp icomp comp_port 0
vramp ramp_port ramp 0

* estimated wire loads
xwires VSSA ramp veb icomp ishot trip shot_gate osc en osc_en girth_wires

.ends girth_analog

* Wire capacitance is estimated at about 0.1 fF/um of metal over the expected route lengths
* between blocks. A drawn block drops its own nets from this list, so the core's gate and
* bias lines (pgate, pbias, pcas, nbias) carry only the capacitance extracted from its layout.
.subckt girth_wires VSSA ramp veb icomp ishot trip shot_gate osc en osc_en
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
