v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=tail}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out}
T {input pair: weak inversion at 50 nA for the most gm per current, 250 um2 each for offset} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=50 L=5 nf=1 mult=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=left}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=50 L=5 nf=1 mult=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=right}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
T {nfet mirrors: i_f near 3 at 50 nA, long for a low gm/I and a pair V_SD above 4 phi_t} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=1.5 L=16 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=left}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=left}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4 W=1.5 L=16 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l13 lab=right}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=right}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 W=1.5 L=16 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 580 300 0 0 {name=l18 lab=left}
C {devices/lab_pin.sym} 620 330 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 620 300 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M6 W=1.5 L=16 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l21 lab=fold}
C {devices/lab_pin.sym} 880 300 0 0 {name=l22 lab=right}
C {devices/lab_pin.sym} 920 330 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 920 300 0 0 {name=l24 lab=VSSA}
T {pfet mirror: W 2 L 10, strong inversion at 50 nA so that its own offset stays small} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 W=2 L=10 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=fold}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M8 W=2 L=10 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l29 lab=fold}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 lab=fold}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 lab=VDDA}
