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
T {input pair: W 250 L 2 in 50 fingers, weak inversion at 56 nA (gm/I near 24 /V) and 500 um2 each, so that its own offset is 0.37 mV} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=250 L=2 nf=50 mult=1 ad=36.25 as=36.25 pd=264.5 ps=264.5 nrd=0.00116 nrs=0.00116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=250 L=2 nf=50 mult=1 ad=36.25 as=36.25 pd=264.5 ps=264.5 nrd=0.00116 nrs=0.00116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nfet mirrors: two W 0.75 L 16 in series, gm/I near 13 /V so that a threshold step refers to the input at half, and a mirror pole near 350 kHz} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3A W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3B W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4A W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M4B W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5A W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M5B W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M6A W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M6B W=0.75 L=16 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pfet mirror: two W 0.5 L 19 in series a side, gm/I near 5 /V at 56 nA, so that a threshold step refers to the input at a fifth, with the gate area of the single W 0.95 L 20 it replaces and a fold pole near 170 kHz} 1200 -120 0 0 0.2 0.2 {}
T {L 19, not 20: at W 0.42 to 0.55 the slow models' Pclm falls through zero near L 20, which the model check refuses; W 1 and up is refused from L 6 by the same parameter} 1200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7A W=0.5 L=19 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M7B W=0.5 L=19 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M8A W=0.5 L=19 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M8B W=0.5 L=19 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=left}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=right}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=left}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=left}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=m3_mid}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSSA}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=m3_mid}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=left}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSSA}
C {devices/lab_pin.sym} 320 270 0 0 {name=l17 lab=right}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=right}
C {devices/lab_pin.sym} 320 330 0 0 {name=l19 lab=m4_mid}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 lab=VSSA}
C {devices/lab_pin.sym} 320 570 0 0 {name=l21 lab=m4_mid}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 lab=right}
C {devices/lab_pin.sym} 320 630 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 320 600 0 0 {name=l24 lab=VSSA}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=left}
C {devices/lab_pin.sym} 620 330 0 0 {name=l27 lab=m5_mid}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 lab=VSSA}
C {devices/lab_pin.sym} 620 570 0 0 {name=l29 lab=m5_mid}
C {devices/lab_pin.sym} 580 600 0 0 {name=l30 lab=left}
C {devices/lab_pin.sym} 620 630 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 620 600 0 0 {name=l32 lab=VSSA}
C {devices/lab_pin.sym} 920 270 0 0 {name=l33 lab=fold}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=right}
C {devices/lab_pin.sym} 920 330 0 0 {name=l35 lab=m6_mid}
C {devices/lab_pin.sym} 920 300 0 0 {name=l36 lab=VSSA}
C {devices/lab_pin.sym} 920 570 0 0 {name=l37 lab=m6_mid}
C {devices/lab_pin.sym} 880 600 0 0 {name=l38 lab=right}
C {devices/lab_pin.sym} 920 630 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 920 600 0 0 {name=l40 lab=VSSA}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l41 lab=m7_a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=fold}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l45 lab=m8_a}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l46 lab=fold}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=fold}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l51 lab=m7_a}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l53 lab=fold}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 lab=fold}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l55 lab=m8_a}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 lab=VDDA}
