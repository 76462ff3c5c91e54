v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=gate}
C {devices/opin.sym} -400 100 0 0 {name=p2 lab=vx}
C {devices/iopin.sym} -400 200 0 0 {name=p3 lab=VSSA}
T {M4: 1 chains of 3 units, i_f4 = 3.76 sets I_ref = I_SQ S4 i_f4} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m4_0_1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=m4_0_1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=m4_0_2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=m4_0_2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=vx}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSSA}
T {M3: 21 units in series, alpha3 = 8} 400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=vx}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=m3_1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=m3_1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=m3_2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=m3_2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=gate}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=m3_3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M7 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 lab=m3_3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 lab=m3_4}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 lab=m3_4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 lab=m3_5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M9 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l33 lab=m3_5}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=gate}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l35 lab=m3_6}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M10 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=m3_6}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=gate}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 lab=m3_7}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M11 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=m3_7}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=gate}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=m3_8}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M12 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l45 lab=m3_8}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=gate}
C {devices/lab_pin.sym} 820 230 0 0 {name=l47 lab=m3_9}
C {devices/lab_pin.sym} 820 200 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M13 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l49 lab=m3_9}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 lab=gate}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l51 lab=m3_10}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M14 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=m3_10}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=gate}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=m3_11}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M15 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l57 lab=m3_11}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l58 lab=gate}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l59 lab=m3_12}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M16 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l61 lab=m3_12}
C {devices/lab_pin.sym} 380 400 0 0 {name=l62 lab=gate}
C {devices/lab_pin.sym} 420 430 0 0 {name=l63 lab=m3_13}
C {devices/lab_pin.sym} 420 400 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M17 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l65 lab=m3_13}
C {devices/lab_pin.sym} 580 400 0 0 {name=l66 lab=gate}
C {devices/lab_pin.sym} 620 430 0 0 {name=l67 lab=m3_14}
C {devices/lab_pin.sym} 620 400 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M18 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l69 lab=m3_14}
C {devices/lab_pin.sym} 780 400 0 0 {name=l70 lab=gate}
C {devices/lab_pin.sym} 820 430 0 0 {name=l71 lab=m3_15}
C {devices/lab_pin.sym} 820 400 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M19 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l73 lab=m3_15}
C {devices/lab_pin.sym} 980 400 0 0 {name=l74 lab=gate}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l75 lab=m3_16}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M20 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l77 lab=m3_16}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l78 lab=gate}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l79 lab=m3_17}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M21 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l81 lab=m3_17}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l82 lab=gate}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l83 lab=m3_18}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M22 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l85 lab=m3_18}
C {devices/lab_pin.sym} 380 600 0 0 {name=l86 lab=gate}
C {devices/lab_pin.sym} 420 630 0 0 {name=l87 lab=m3_19}
C {devices/lab_pin.sym} 420 600 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M23 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l89 lab=m3_19}
C {devices/lab_pin.sym} 580 600 0 0 {name=l90 lab=gate}
C {devices/lab_pin.sym} 620 630 0 0 {name=l91 lab=m3_20}
C {devices/lab_pin.sym} 620 600 0 0 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M24 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l93 lab=m3_20}
C {devices/lab_pin.sym} 780 600 0 0 {name=l94 lab=gate}
C {devices/lab_pin.sym} 820 630 0 0 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 820 600 0 0 {name=l96 lab=VSSA}
T {typed out by cells/gen_arrays.py, edit that script and not this file} -400 -400 0 0 0.2 0.2 {}
