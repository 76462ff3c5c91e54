v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=gate}
C {devices/opin.sym} -400 100 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -400 200 0 0 {name=p3 lab=VSSA}
T {M1: 2x2 units, S1 = S2/63 so alpha1 = 64 and V_REF near 135 mV} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m1_0_1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=m1_0_1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=m1_1_1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=m1_1_1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=VSSA}
T {M2: 63 units in parallel, i_f2 = 0.020 at 107 nA} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=vref}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=gate}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=vref}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M7 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 lab=vref}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 lab=vref}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M9 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l33 lab=gate}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=gate}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l35 lab=vref}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M10 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l37 lab=gate}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l38 lab=gate}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l39 lab=vref}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M11 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l41 lab=gate}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l42 lab=gate}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l43 lab=vref}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M12 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l45 lab=gate}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l46 lab=gate}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l47 lab=vref}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M13 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l49 lab=gate}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l50 lab=gate}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l51 lab=vref}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M14 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l53 lab=gate}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l54 lab=gate}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l55 lab=vref}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M15 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l57 lab=gate}
C {devices/lab_pin.sym} 580 200 0 0 {name=l58 lab=gate}
C {devices/lab_pin.sym} 620 230 0 0 {name=l59 lab=vref}
C {devices/lab_pin.sym} 620 200 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M16 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l61 lab=gate}
C {devices/lab_pin.sym} 780 200 0 0 {name=l62 lab=gate}
C {devices/lab_pin.sym} 820 230 0 0 {name=l63 lab=vref}
C {devices/lab_pin.sym} 820 200 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M17 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l65 lab=gate}
C {devices/lab_pin.sym} 980 200 0 0 {name=l66 lab=gate}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l67 lab=vref}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M18 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l69 lab=gate}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 lab=gate}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l71 lab=vref}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M19 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l73 lab=gate}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l74 lab=gate}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l75 lab=vref}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M20 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l77 lab=gate}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l78 lab=gate}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l79 lab=vref}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M21 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l81 lab=gate}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l82 lab=gate}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l83 lab=vref}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M22 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l85 lab=gate}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l86 lab=gate}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l87 lab=vref}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M23 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l89 lab=gate}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l90 lab=gate}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l91 lab=vref}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M24 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l93 lab=gate}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l94 lab=gate}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l95 lab=vref}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M25 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l97 lab=gate}
C {devices/lab_pin.sym} 580 400 0 0 {name=l98 lab=gate}
C {devices/lab_pin.sym} 620 430 0 0 {name=l99 lab=vref}
C {devices/lab_pin.sym} 620 400 0 0 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M26 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l101 lab=gate}
C {devices/lab_pin.sym} 780 400 0 0 {name=l102 lab=gate}
C {devices/lab_pin.sym} 820 430 0 0 {name=l103 lab=vref}
C {devices/lab_pin.sym} 820 400 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M27 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l105 lab=gate}
C {devices/lab_pin.sym} 980 400 0 0 {name=l106 lab=gate}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l107 lab=vref}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l108 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M28 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l109 lab=gate}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l110 lab=gate}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l111 lab=vref}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l112 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M29 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l113 lab=gate}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l114 lab=gate}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l115 lab=vref}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M30 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l117 lab=gate}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l118 lab=gate}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l119 lab=vref}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M31 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l121 lab=gate}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l122 lab=gate}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l123 lab=vref}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l124 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M32 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l125 lab=gate}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l126 lab=gate}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l127 lab=vref}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l128 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M33 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l129 lab=gate}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l130 lab=gate}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l131 lab=vref}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l132 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M34 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l133 lab=gate}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l134 lab=gate}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l135 lab=vref}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l136 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M35 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l137 lab=gate}
C {devices/lab_pin.sym} 580 600 0 0 {name=l138 lab=gate}
C {devices/lab_pin.sym} 620 630 0 0 {name=l139 lab=vref}
C {devices/lab_pin.sym} 620 600 0 0 {name=l140 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M36 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l141 lab=gate}
C {devices/lab_pin.sym} 780 600 0 0 {name=l142 lab=gate}
C {devices/lab_pin.sym} 820 630 0 0 {name=l143 lab=vref}
C {devices/lab_pin.sym} 820 600 0 0 {name=l144 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M37 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l145 lab=gate}
C {devices/lab_pin.sym} 980 600 0 0 {name=l146 lab=gate}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l147 lab=vref}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l148 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M38 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l149 lab=gate}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l150 lab=gate}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l151 lab=vref}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l152 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M39 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l153 lab=gate}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l154 lab=gate}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l155 lab=vref}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l156 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M40 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l157 lab=gate}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l158 lab=gate}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l159 lab=vref}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l160 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M41 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l161 lab=gate}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l162 lab=gate}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l163 lab=vref}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l164 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M42 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l165 lab=gate}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l166 lab=gate}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l167 lab=vref}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l168 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M43 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l169 lab=gate}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l170 lab=gate}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l171 lab=vref}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l172 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M44 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l173 lab=gate}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l174 lab=gate}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l175 lab=vref}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l176 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M45 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l177 lab=gate}
C {devices/lab_pin.sym} 580 800 0 0 {name=l178 lab=gate}
C {devices/lab_pin.sym} 620 830 0 0 {name=l179 lab=vref}
C {devices/lab_pin.sym} 620 800 0 0 {name=l180 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M46 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l181 lab=gate}
C {devices/lab_pin.sym} 780 800 0 0 {name=l182 lab=gate}
C {devices/lab_pin.sym} 820 830 0 0 {name=l183 lab=vref}
C {devices/lab_pin.sym} 820 800 0 0 {name=l184 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M47 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l185 lab=gate}
C {devices/lab_pin.sym} 980 800 0 0 {name=l186 lab=gate}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l187 lab=vref}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l188 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M48 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l189 lab=gate}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l190 lab=gate}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l191 lab=vref}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l192 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M49 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l193 lab=gate}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l194 lab=gate}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l195 lab=vref}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l196 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M50 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l197 lab=gate}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l198 lab=gate}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l199 lab=vref}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l200 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M51 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l201 lab=gate}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l202 lab=gate}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l203 lab=vref}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l204 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M52 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l205 lab=gate}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l206 lab=gate}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l207 lab=vref}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l208 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=M53 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l209 lab=gate}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l210 lab=gate}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l211 lab=vref}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l212 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M54 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l213 lab=gate}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l214 lab=gate}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l215 lab=vref}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l216 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M55 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l217 lab=gate}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l218 lab=gate}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l219 lab=vref}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l220 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M56 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l221 lab=gate}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l222 lab=gate}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l223 lab=vref}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l224 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M57 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l225 lab=gate}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l226 lab=gate}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l227 lab=vref}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l228 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M58 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l229 lab=gate}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l230 lab=gate}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l231 lab=vref}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l232 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M59 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l233 lab=gate}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l234 lab=gate}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l235 lab=vref}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l236 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M60 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l237 lab=gate}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l238 lab=gate}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l239 lab=vref}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l240 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M61 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l241 lab=gate}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l242 lab=gate}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l243 lab=vref}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l244 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M62 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l245 lab=gate}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l246 lab=gate}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l247 lab=vref}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l248 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=M63 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l249 lab=gate}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l250 lab=gate}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l251 lab=vref}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l252 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M64 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l253 lab=gate}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l254 lab=gate}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l255 lab=vref}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l256 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M65 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l257 lab=gate}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l258 lab=gate}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l259 lab=vref}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l260 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M66 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l261 lab=gate}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l262 lab=gate}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l263 lab=vref}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l264 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M67 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l265 lab=gate}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l266 lab=gate}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l267 lab=vref}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l268 lab=VSSA}
T {typed out by cells/gen_arrays.py, edit that script and not this file} -400 -400 0 0 0.2 0.2 {}
