* GIRTH analog level without the ramp's port source, for the model's netlist test

.subckt girth_analog VDDA VSSA en osc_en trim0 trim1 trim2 trim3 trim4 osc
xpnp veb VSSA pnp_ref
xramp VDDA VSSA en osc_en ramp ishot trip shot_gate ramp
.ends girth_analog
