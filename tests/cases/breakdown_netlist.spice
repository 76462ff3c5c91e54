* small core netlist for tests/test_breakdown.py, typed in
.subckt scm_wi gate vref VSSA
XM1 vref gate m1_0_1 VSSA sky130_fd_pr__nfet_01v8 l=7 w=3.5 nf=1
XM2 m1_0_1 gate VSSA VSSA sky130_fd_pr__nfet_01v8 l=7 w=3.5 nf=1
XM3 gate gate vref VSSA sky130_fd_pr__nfet_01v8 l=7 w=3.5 nf=1
.ends scm_wi
.subckt scm_mi gate vx VSSA
XM1 gate gate m4_1 VSSA sky130_fd_pr__nfet_01v8 l=7 w=3.5 nf=1
XM2 m4_1 gate vx VSSA sky130_fd_pr__nfet_01v8 l=7 w=3.5 nf=1
XM3 vx gate m3_1 VSSA sky130_fd_pr__nfet_01v8 l=7 w=3.5 nf=1
XM4 m3_1 gate VSSA VSSA sky130_fd_pr__nfet_01v8 l=7 w=3.5 nf=1
.ends scm_mi
.subckt ota VDDA VSSA tail inp inn out
XM1 left inp tail VDDA sky130_fd_pr__pfet_01v8 L=2 W=250 nf=50
XM3A left left m3_mid VSSA sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
XM3B m3_mid left VSSA VSSA sky130_fd_pr__nfet_01v8 L=16 W=0.75 nf=1
.ends ota
.subckt pmirror VDDA VSSA pgate wi_gate mi_gate tail nbias pbias
XM1 wi_gate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 L=20 W=8
+ nf=2
XM5 pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 L=19 W=0.45 nf=1
XM6 b2_s pbias b2_0_1 VDDA sky130_fd_pr__pfet_01v8 L=19 W=0.45 nf=1
XM7 fixed_s pbias f3_3 VDDA sky130_fd_pr__pfet_01v8 L=19 W=0.45 nf=1
XM8 ipnp_s pbias VDDA VDDA sky130_fd_pr__pfet_01v8 L=19 W=0.45 nf=1
.ends pmirror
