v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip reference pnp} 0 -460 0 0 0.3 0.3 {}
T {Typed out by cells/gen_osc.py from its device tables} 0 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=veb}
C {devices/iopin.sym} 140 -300 0 0 {name=p2 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=veb}
T {kit pnp_05v5 W3p40L3p40, V_EB 0.672, 0.616 and 0.523 V at 0, 27 and 70 C at 100 nA} -60 60 0 0 0.2 0.2 {}
