* GIRTH reference core

.subckt girth_core VDDA VSSA otaout pgate pbias pcas nbias mi_gate wi_gate trim0 trim1 trim2 trim3 trim4 iramp ipnp icomp ishot

* self-cascode pair, weak inversion on the positive loop
xwi wi_gate vref VSSA scm_wi
xmi mi_gate vx VSSA scm_mi

* error amplifier, MI node on the non-inverting input
xota VDDA VSSA tail vx vref otaout ota

* core line, bias line and trim mirror
xmirror VDDA VSSA pgate wi_gate mi_gate tail nbias pbias pcas trim0 trim1 trim2 trim3 trim4
+ iramp ipnp icomp ishot pmirror

.ends girth_core
