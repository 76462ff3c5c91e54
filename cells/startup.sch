v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=pgate}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=pcas}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=mi_gate}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=wi_gate}
T {enable inverter, minimum devices} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSSA}
T {power-down pull-ups: W 1 L 0.5, off and leaking below 1 pA in operation} 300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 lab=pgate}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l17 lab=pcas}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l20 lab=VDDA}
T {power-down pull-down: W 0.42 L 4 clears nbias, which a conversion leaves charged and whose slow decay would keep the bias-line sinks drawing from the pulled-up pbias; it leaks below 5 pA into the 100 nA diode in operation} 1200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l24 lab=VSSA}
T {start-up sense: W 1 L 10 copies the core line into the MIM node, no current once charged} 0 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M7 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 lab=st}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 20 470 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=VDDA}
T {clears the start-up cap in power-down} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l29 lab=st}
C {devices/lab_pin.sym} 280 700 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 320 730 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 320 700 0 0 {name=l32 lab=VSSA}
T {kick gate: NOR of st and the power-down level, skewed by a W 0.42 L 1 lvt pull-up and a W 0.42 L 16 pull-down to trip at 0.9 V at ss, 0 degC, 1.62 V, above the 0.8 V that a dip to 0.6 V leaves on st; the lvt pfet leaks 1 nA at ff, 70 degC, a W 1 L 0.5 one 26 nA} 600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l33 lab=nor1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l34 lab=st}
C {devices/lab_pin.sym} 620 470 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 620 500 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l37 lab=kick}
C {devices/lab_pin.sym} 580 700 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 620 670 0 0 {name=l39 lab=nor1}
C {devices/lab_pin.sym} 620 700 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M11 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l41 lab=kick}
C {devices/lab_pin.sym} 880 700 0 0 {name=l42 lab=st}
C {devices/lab_pin.sym} 920 730 0 0 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 920 700 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l45 lab=kick}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l48 lab=VSSA}
T {dead-core sense: conducts once pgate sits a threshold above mi_gate, which a running core never reaches} 1200 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M13 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l49 lab=st}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l50 lab=pgate}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l51 lab=mi_gate}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l52 lab=VSSA}
T {core kick: ties the core line to the WI SCM gate, so the core runs as a diode into that SCM and charges its 67-unit gate line; the WI SCM's gate sits 0.2 V below the MI one, so the tied core still carries tens of nA at ss, 0 degC, 1.62 V} 1500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l53 lab=pgate}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l54 lab=kick}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l55 lab=wi_gate}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l56 lab=VSSA}
T {start-up cap: MIM 10 x 10 um, long enough that the OTA inputs, which a fast supply return couples up, discharge before release, and short enough that the kick ends within 40 us at ss, 0 degC, 1.62 V, where the tied core carries only 15 nA} 1800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l57 lab=st}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l58 lab=VSSA}
T {bias line sense: one tap of 8 segments against 12 sinks of half an n mirror unit, releases at 150 % of final} 0 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1100 0 0 {name=M15 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1130 0 0 {name=l59 lab=sense}
C {devices/lab_pin.sym} -220 1100 0 0 {name=l60 lab=pbias}
C {devices/lab_pin.sym} -180 1070 0 0 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} -180 1100 0 0 {name=l62 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -400 1100 0 0 {name=M16 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1130 0 0 {name=l63 lab=sense}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l64 lab=pbias}
C {devices/lab_pin.sym} -380 1070 0 0 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} -380 1100 0 0 {name=l66 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -600 1100 0 0 {name=M17 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 1130 0 0 {name=l67 lab=sense}
C {devices/lab_pin.sym} -620 1100 0 0 {name=l68 lab=pbias}
C {devices/lab_pin.sym} -580 1070 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} -580 1100 0 0 {name=l70 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -800 1100 0 0 {name=M18 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1130 0 0 {name=l71 lab=sense}
C {devices/lab_pin.sym} -820 1100 0 0 {name=l72 lab=pbias}
C {devices/lab_pin.sym} -780 1070 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} -780 1100 0 0 {name=l74 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1100 0 0 {name=M19 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 1130 0 0 {name=l75 lab=sense}
C {devices/lab_pin.sym} -1020 1100 0 0 {name=l76 lab=pbias}
C {devices/lab_pin.sym} -980 1070 0 0 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} -980 1100 0 0 {name=l78 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1200 1100 0 0 {name=M20 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1130 0 0 {name=l79 lab=sense}
C {devices/lab_pin.sym} -1220 1100 0 0 {name=l80 lab=pbias}
C {devices/lab_pin.sym} -1180 1070 0 0 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} -1180 1100 0 0 {name=l82 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1400 1100 0 0 {name=M21 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 1130 0 0 {name=l83 lab=sense}
C {devices/lab_pin.sym} -1420 1100 0 0 {name=l84 lab=pbias}
C {devices/lab_pin.sym} -1380 1070 0 0 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} -1380 1100 0 0 {name=l86 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1600 1100 0 0 {name=M22 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 1130 0 0 {name=l87 lab=sense}
C {devices/lab_pin.sym} -1620 1100 0 0 {name=l88 lab=pbias}
C {devices/lab_pin.sym} -1580 1070 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} -1580 1100 0 0 {name=l90 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l91 lab=sense}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l92 lab=boost}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l93 lab=sense_s}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l94 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M24 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l95 lab=sense_s}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l96 lab=nbias}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l97 lab=sense_0}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l98 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M25 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l99 lab=sense_0}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l100 lab=nbias}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l101 lab=VSSA}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l102 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M26 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l103 lab=sense_s}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l104 lab=nbias}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l105 lab=sense_1}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l106 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M27 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l107 lab=sense_1}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l108 lab=nbias}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l109 lab=VSSA}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l110 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M28 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l111 lab=sense_s}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l112 lab=nbias}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l113 lab=sense_2}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l114 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M29 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l115 lab=sense_2}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l116 lab=nbias}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l117 lab=VSSA}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l118 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M30 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l119 lab=sense_s}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l120 lab=nbias}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l121 lab=sense_3}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l122 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M31 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l123 lab=sense_3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l124 lab=nbias}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l125 lab=VSSA}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l126 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=M32 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l127 lab=sense_s}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l128 lab=nbias}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l129 lab=sense_4}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l130 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=M33 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l131 lab=sense_4}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l132 lab=nbias}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l133 lab=VSSA}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l134 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M34 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l135 lab=sense_s}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l136 lab=nbias}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l137 lab=sense_5}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l138 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M35 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l139 lab=sense_5}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l140 lab=nbias}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l141 lab=VSSA}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l142 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M36 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l143 lab=sense_s}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l144 lab=nbias}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l145 lab=sense_6}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l146 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M37 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l147 lab=sense_6}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l148 lab=nbias}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l149 lab=VSSA}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l150 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=M38 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l151 lab=sense_s}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l152 lab=nbias}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l153 lab=sense_7}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l154 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M39 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l155 lab=sense_7}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l156 lab=nbias}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l157 lab=VSSA}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l158 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=M40 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l159 lab=sense_s}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l160 lab=nbias}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l161 lab=sense_8}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l162 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=M41 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l163 lab=sense_8}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l164 lab=nbias}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l165 lab=VSSA}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l166 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=M42 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l167 lab=sense_s}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l168 lab=nbias}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l169 lab=sense_9}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l170 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=M43 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l171 lab=sense_9}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l172 lab=nbias}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l173 lab=VSSA}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l174 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=M44 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1270 0 0 {name=l175 lab=sense_s}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l176 lab=nbias}
C {devices/lab_pin.sym} 2620 1330 0 0 {name=l177 lab=sense_10}
C {devices/lab_pin.sym} 2620 1300 0 0 {name=l178 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=M45 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1470 0 0 {name=l179 lab=sense_10}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l180 lab=nbias}
C {devices/lab_pin.sym} 2620 1530 0 0 {name=l181 lab=VSSA}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l182 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1300 0 0 {name=M46 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l183 lab=sense_s}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l184 lab=nbias}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l185 lab=sense_11}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=l186 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M47 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l187 lab=sense_11}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l188 lab=nbias}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l189 lab=VSSA}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l190 lab=VSSA}
T {holds the sense node low in power-down and while the core kick is on} 300 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M48 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l191 lab=sense}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l192 lab=enb}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l193 lab=VSSA}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l194 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M49 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l195 lab=sense}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l196 lab=kick}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l197 lab=VSSA}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l198 lab=VSSA}
T {kick driver} 600 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=M50 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l199 lab=boost}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l200 lab=sense}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l201 lab=VDDA}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l202 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M51 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l203 lab=boost}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l204 lab=sense}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l205 lab=VSSA}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l206 lab=VSSA}
T {bias line kick: switch and a W 20 L 1 limiter on the n mirror, a few uA} 900 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M52 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l207 lab=pbias}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l208 lab=boost}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l209 lab=limit}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l210 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M53 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l211 lab=limit}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l212 lab=nbias}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l213 lab=VSSA}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l214 lab=VSSA}
T {typed out by cells/gen_arrays.py, edit that script and not this file} -400 -400 0 0 0.2 0.2 {}
