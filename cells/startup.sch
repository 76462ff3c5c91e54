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
T {start-up sense: two W 1 L 5 in series copy the core line into the MIM node, no current once charged; a single W 1 L 10 carries the same 60 nA but sits in a bin whose ss model has a negative Pclm, which ngspice's model check refuses} 0 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M7 W=1 L=5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 lab=st_1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 20 470 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=M8 W=1 L=5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 530 0 0 {name=l29 lab=st}
C {devices/lab_pin.sym} -320 500 0 0 {name=l30 lab=pgate}
C {devices/lab_pin.sym} -280 470 0 0 {name=l31 lab=st_1}
C {devices/lab_pin.sym} -280 500 0 0 {name=l32 lab=VDDA}
T {clears the start-up cap in power-down} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l33 lab=st}
C {devices/lab_pin.sym} 280 700 0 0 {name=l34 lab=enb}
C {devices/lab_pin.sym} 320 730 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 320 700 0 0 {name=l36 lab=VSSA}
T {kick gate: NOR of st and the power-down level, skewed by a W 0.42 L 1 lvt pull-up and a W 0.42 L 16 pull-down to trip at 0.9 V at ss, 0 degC, 1.62 V, above the 0.8 V that a dip to 0.6 V leaves on st; the lvt pfet leaks 1 nA at ff, 70 degC, a W 1 L 0.5 one 26 nA} 600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l37 lab=nor1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l38 lab=st}
C {devices/lab_pin.sym} 620 470 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 620 500 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l41 lab=kick}
C {devices/lab_pin.sym} 580 700 0 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 620 670 0 0 {name=l43 lab=nor1}
C {devices/lab_pin.sym} 620 700 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M12 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l45 lab=kick}
C {devices/lab_pin.sym} 880 700 0 0 {name=l46 lab=st}
C {devices/lab_pin.sym} 920 730 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 920 700 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M13 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l49 lab=kick}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l52 lab=VSSA}
T {dead-core sense: conducts once pgate sits a threshold above mi_gate, which a running core never reaches} 1200 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M14 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l53 lab=st}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 lab=pgate}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l55 lab=mi_gate}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l56 lab=VSSA}
T {core kick: ties the core line to the WI SCM gate, so the core runs as a diode into that SCM and charges its 67-unit gate line; the WI SCM's gate sits 0.2 V below the MI one, so the tied core still carries tens of nA at ss, 0 degC, 1.62 V} 1500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l57 lab=pgate}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l58 lab=kick}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l59 lab=wi_gate}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l60 lab=VSSA}
T {MI gate lift: a W 1 L 0.5 follower from VDDA raises mi_gate while the kick is on, so the MI SCM and the OTA's non-inverting input start with the core instead of waiting for the OTA to slew them up, and the dead-core sense turns off; wake at ss, 0 degC, 1.62 V falls from 70 to about 53 us} 1500 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l62 lab=kick}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l63 lab=mi_gate}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l64 lab=VSSA}
T {bias line tie: W 1 L 0.5 joins nbias to wi_gate while the kick is on, so the bias-line sinks start with the core; without it and the lift, a 10 us ramp leaves the core at 0 nA at ss} 1800 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M17 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l65 lab=nbias}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l66 lab=kick}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l67 lab=wi_gate}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l68 lab=VSSA}
T {start-up cap: MIM 10 x 10 um, long enough that the OTA inputs, which a fast supply return couples up, discharge before release, and short enough that the kick ends within 40 us at ss, 0 degC, 1.62 V, where the tied core carries only 15 nA} 1800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l69 lab=st}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l70 lab=VSSA}
T {current floor: a core that a supply dip leaves at a few percent keeps the MIM node charged and looks alive to the ratio senses, so it is never kicked, and its OTA tail is as starved as the core. The floor pulls pgate down while a core tap carries less than a fixed current, and leaves the core to the OTA above it} 0 2190 0 0 0.2 0.2 {}
T {fixed current: 8 trim segments at full gate drive, off in power-down, 40 to 55 nA at 1.62 V and 95 to 125 nA at 1.98 V, most of the spread from the supply; a diode of 3 n mirror units, so the sink carries a third} 0 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=M18 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l71 lab=floor_1}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l72 lab=enb}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l74 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=M19 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l75 lab=floor_2}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l76 lab=enb}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l77 lab=floor_1}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l78 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 2300 0 0 {name=M20 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2330 0 0 {name=l79 lab=floor_3}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l80 lab=enb}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l81 lab=floor_2}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l82 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 2300 0 0 {name=M21 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l83 lab=floor_4}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l84 lab=enb}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l85 lab=floor_3}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l86 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 2300 0 0 {name=M22 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2330 0 0 {name=l87 lab=floor_5}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l88 lab=enb}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l89 lab=floor_4}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l90 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2300 0 0 {name=M23 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2330 0 0 {name=l91 lab=floor_6}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l92 lab=enb}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l93 lab=floor_5}
C {devices/lab_pin.sym} 1020 2300 0 0 {name=l94 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2300 0 0 {name=M24 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2330 0 0 {name=l95 lab=floor_7}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l96 lab=enb}
C {devices/lab_pin.sym} 1220 2270 0 0 {name=l97 lab=floor_6}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l98 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2300 0 0 {name=M25 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2330 0 0 {name=l99 lab=floor_bias}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l100 lab=enb}
C {devices/lab_pin.sym} 1420 2270 0 0 {name=l101 lab=floor_7}
C {devices/lab_pin.sym} 1420 2300 0 0 {name=l102 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2500 0 0 {name=M26 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2470 0 0 {name=l103 lab=floor_bias}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l104 lab=floor_bias}
C {devices/lab_pin.sym} 1620 2530 0 0 {name=l105 lab=VSSA}
C {devices/lab_pin.sym} 1620 2500 0 0 {name=l106 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=M27 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l107 lab=floor_bias}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l108 lab=floor_bias}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l109 lab=VSSA}
C {devices/lab_pin.sym} 1820 2500 0 0 {name=l110 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2500 0 0 {name=M28 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2470 0 0 {name=l111 lab=floor_bias}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l112 lab=floor_bias}
C {devices/lab_pin.sym} 2020 2530 0 0 {name=l113 lab=VSSA}
C {devices/lab_pin.sym} 2020 2500 0 0 {name=l114 lab=VSSA}
T {floor sense: a copy of the start-up sense, 60 nA when running, against one n mirror unit; it trips at 16 nA of a 100 nA core unit at ss, 0 degC, 1.62 V and at no more than 58 nA at ff, 0 degC, 1.98 V. A W 4 L 20 finger of a core unit tracked the core better but its gate on pgate slowed wake at ss by 5 us} 2200 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2300 0 0 {name=M29 W=1 L=5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2330 0 0 {name=l115 lab=alive_1}
C {devices/lab_pin.sym} 2180 2300 0 0 {name=l116 lab=pgate}
C {devices/lab_pin.sym} 2220 2270 0 0 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 2220 2300 0 0 {name=l118 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2000 0 0 {name=M30 W=1 L=5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2030 0 0 {name=l119 lab=alive}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=l120 lab=pgate}
C {devices/lab_pin.sym} 2220 1970 0 0 {name=l121 lab=alive_1}
C {devices/lab_pin.sym} 2220 2000 0 0 {name=l122 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2500 0 0 {name=M31 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2470 0 0 {name=l123 lab=alive}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l124 lab=floor_bias}
C {devices/lab_pin.sym} 2220 2530 0 0 {name=l125 lab=VSSA}
C {devices/lab_pin.sym} 2220 2500 0 0 {name=l126 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2300 0 0 {name=M32 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 2330 0 0 {name=l127 lab=starved_p}
C {devices/lab_pin.sym} 2480 2300 0 0 {name=l128 lab=alive}
C {devices/lab_pin.sym} 2520 2270 0 0 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 2520 2300 0 0 {name=l130 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2500 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 2530 0 0 {name=l131 lab=starved}
C {devices/lab_pin.sym} 2480 2500 0 0 {name=l132 lab=enb}
C {devices/lab_pin.sym} 2520 2470 0 0 {name=l133 lab=starved_p}
C {devices/lab_pin.sym} 2520 2500 0 0 {name=l134 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2500 0 0 {name=M34 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2470 0 0 {name=l135 lab=starved}
C {devices/lab_pin.sym} 2780 2500 0 0 {name=l136 lab=alive}
C {devices/lab_pin.sym} 2820 2530 0 0 {name=l137 lab=VSSA}
C {devices/lab_pin.sym} 2820 2500 0 0 {name=l138 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2500 0 0 {name=M35 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 2470 0 0 {name=l139 lab=starved}
C {devices/lab_pin.sym} 3080 2500 0 0 {name=l140 lab=enb}
C {devices/lab_pin.sym} 3120 2530 0 0 {name=l141 lab=VSSA}
C {devices/lab_pin.sym} 3120 2500 0 0 {name=l142 lab=VSSA}
T {floor pull: 16 n mirror units on the fixed diode, about 5 times the fixed current, so pgate moves by a few mV in the sense's delay and the core does not overshoot} 3400 2240 0 0 0.2 0.2 {}
T {pull switch: minimum width, because its drain junction clamps pgate when a dip to 0 V couples it below VSSA, and the charge that the MIM loses there leaves the core starved after the dip; at W 1 the 0 V dip at ss, 0 degC, 1.62 V recovered in 59 us, at W 0.42 in 39 us, against 29 us without the floor} 3400 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2500 0 0 {name=M36 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 2470 0 0 {name=l143 lab=pgate}
C {devices/lab_pin.sym} 3380 2500 0 0 {name=l144 lab=starved}
C {devices/lab_pin.sym} 3420 2530 0 0 {name=l145 lab=pull_s}
C {devices/lab_pin.sym} 3420 2500 0 0 {name=l146 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3700 2500 0 0 {name=M37 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 2470 0 0 {name=l147 lab=pull_s}
C {devices/lab_pin.sym} 3680 2500 0 0 {name=l148 lab=floor_bias}
C {devices/lab_pin.sym} 3720 2530 0 0 {name=l149 lab=VSSA}
C {devices/lab_pin.sym} 3720 2500 0 0 {name=l150 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2500 0 0 {name=M38 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2470 0 0 {name=l151 lab=pull_s}
C {devices/lab_pin.sym} 3880 2500 0 0 {name=l152 lab=floor_bias}
C {devices/lab_pin.sym} 3920 2530 0 0 {name=l153 lab=VSSA}
C {devices/lab_pin.sym} 3920 2500 0 0 {name=l154 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4100 2500 0 0 {name=M39 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 2470 0 0 {name=l155 lab=pull_s}
C {devices/lab_pin.sym} 4080 2500 0 0 {name=l156 lab=floor_bias}
C {devices/lab_pin.sym} 4120 2530 0 0 {name=l157 lab=VSSA}
C {devices/lab_pin.sym} 4120 2500 0 0 {name=l158 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2500 0 0 {name=M40 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 2470 0 0 {name=l159 lab=pull_s}
C {devices/lab_pin.sym} 4280 2500 0 0 {name=l160 lab=floor_bias}
C {devices/lab_pin.sym} 4320 2530 0 0 {name=l161 lab=VSSA}
C {devices/lab_pin.sym} 4320 2500 0 0 {name=l162 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4500 2500 0 0 {name=M41 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 2470 0 0 {name=l163 lab=pull_s}
C {devices/lab_pin.sym} 4480 2500 0 0 {name=l164 lab=floor_bias}
C {devices/lab_pin.sym} 4520 2530 0 0 {name=l165 lab=VSSA}
C {devices/lab_pin.sym} 4520 2500 0 0 {name=l166 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4700 2500 0 0 {name=M42 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 2470 0 0 {name=l167 lab=pull_s}
C {devices/lab_pin.sym} 4680 2500 0 0 {name=l168 lab=floor_bias}
C {devices/lab_pin.sym} 4720 2530 0 0 {name=l169 lab=VSSA}
C {devices/lab_pin.sym} 4720 2500 0 0 {name=l170 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4900 2500 0 0 {name=M43 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 2470 0 0 {name=l171 lab=pull_s}
C {devices/lab_pin.sym} 4880 2500 0 0 {name=l172 lab=floor_bias}
C {devices/lab_pin.sym} 4920 2530 0 0 {name=l173 lab=VSSA}
C {devices/lab_pin.sym} 4920 2500 0 0 {name=l174 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5100 2500 0 0 {name=M44 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 2470 0 0 {name=l175 lab=pull_s}
C {devices/lab_pin.sym} 5080 2500 0 0 {name=l176 lab=floor_bias}
C {devices/lab_pin.sym} 5120 2530 0 0 {name=l177 lab=VSSA}
C {devices/lab_pin.sym} 5120 2500 0 0 {name=l178 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5300 2500 0 0 {name=M45 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 2470 0 0 {name=l179 lab=pull_s}
C {devices/lab_pin.sym} 5280 2500 0 0 {name=l180 lab=floor_bias}
C {devices/lab_pin.sym} 5320 2530 0 0 {name=l181 lab=VSSA}
C {devices/lab_pin.sym} 5320 2500 0 0 {name=l182 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5500 2500 0 0 {name=M46 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 2470 0 0 {name=l183 lab=pull_s}
C {devices/lab_pin.sym} 5480 2500 0 0 {name=l184 lab=floor_bias}
C {devices/lab_pin.sym} 5520 2530 0 0 {name=l185 lab=VSSA}
C {devices/lab_pin.sym} 5520 2500 0 0 {name=l186 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5700 2500 0 0 {name=M47 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 2470 0 0 {name=l187 lab=pull_s}
C {devices/lab_pin.sym} 5680 2500 0 0 {name=l188 lab=floor_bias}
C {devices/lab_pin.sym} 5720 2530 0 0 {name=l189 lab=VSSA}
C {devices/lab_pin.sym} 5720 2500 0 0 {name=l190 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5900 2500 0 0 {name=M48 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 2470 0 0 {name=l191 lab=pull_s}
C {devices/lab_pin.sym} 5880 2500 0 0 {name=l192 lab=floor_bias}
C {devices/lab_pin.sym} 5920 2530 0 0 {name=l193 lab=VSSA}
C {devices/lab_pin.sym} 5920 2500 0 0 {name=l194 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6100 2500 0 0 {name=M49 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 2470 0 0 {name=l195 lab=pull_s}
C {devices/lab_pin.sym} 6080 2500 0 0 {name=l196 lab=floor_bias}
C {devices/lab_pin.sym} 6120 2530 0 0 {name=l197 lab=VSSA}
C {devices/lab_pin.sym} 6120 2500 0 0 {name=l198 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2500 0 0 {name=M50 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 2470 0 0 {name=l199 lab=pull_s}
C {devices/lab_pin.sym} 6280 2500 0 0 {name=l200 lab=floor_bias}
C {devices/lab_pin.sym} 6320 2530 0 0 {name=l201 lab=VSSA}
C {devices/lab_pin.sym} 6320 2500 0 0 {name=l202 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6500 2500 0 0 {name=M51 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6520 2470 0 0 {name=l203 lab=pull_s}
C {devices/lab_pin.sym} 6480 2500 0 0 {name=l204 lab=floor_bias}
C {devices/lab_pin.sym} 6520 2530 0 0 {name=l205 lab=VSSA}
C {devices/lab_pin.sym} 6520 2500 0 0 {name=l206 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 6700 2500 0 0 {name=M52 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6720 2470 0 0 {name=l207 lab=pull_s}
C {devices/lab_pin.sym} 6680 2500 0 0 {name=l208 lab=floor_bias}
C {devices/lab_pin.sym} 6720 2530 0 0 {name=l209 lab=VSSA}
C {devices/lab_pin.sym} 6720 2500 0 0 {name=l210 lab=VSSA}
T {bias line sense: one tap of 8 segments against 12 sinks of half an n mirror unit, releases at 150 % of final} 0 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1100 0 0 {name=M53 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1130 0 0 {name=l211 lab=sense}
C {devices/lab_pin.sym} -220 1100 0 0 {name=l212 lab=pbias}
C {devices/lab_pin.sym} -180 1070 0 0 {name=l213 lab=VDDA}
C {devices/lab_pin.sym} -180 1100 0 0 {name=l214 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -400 1100 0 0 {name=M54 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1130 0 0 {name=l215 lab=sense}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l216 lab=pbias}
C {devices/lab_pin.sym} -380 1070 0 0 {name=l217 lab=VDDA}
C {devices/lab_pin.sym} -380 1100 0 0 {name=l218 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -600 1100 0 0 {name=M55 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 1130 0 0 {name=l219 lab=sense}
C {devices/lab_pin.sym} -620 1100 0 0 {name=l220 lab=pbias}
C {devices/lab_pin.sym} -580 1070 0 0 {name=l221 lab=VDDA}
C {devices/lab_pin.sym} -580 1100 0 0 {name=l222 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -800 1100 0 0 {name=M56 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1130 0 0 {name=l223 lab=sense}
C {devices/lab_pin.sym} -820 1100 0 0 {name=l224 lab=pbias}
C {devices/lab_pin.sym} -780 1070 0 0 {name=l225 lab=VDDA}
C {devices/lab_pin.sym} -780 1100 0 0 {name=l226 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1100 0 0 {name=M57 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 1130 0 0 {name=l227 lab=sense}
C {devices/lab_pin.sym} -1020 1100 0 0 {name=l228 lab=pbias}
C {devices/lab_pin.sym} -980 1070 0 0 {name=l229 lab=VDDA}
C {devices/lab_pin.sym} -980 1100 0 0 {name=l230 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1200 1100 0 0 {name=M58 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1130 0 0 {name=l231 lab=sense}
C {devices/lab_pin.sym} -1220 1100 0 0 {name=l232 lab=pbias}
C {devices/lab_pin.sym} -1180 1070 0 0 {name=l233 lab=VDDA}
C {devices/lab_pin.sym} -1180 1100 0 0 {name=l234 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1400 1100 0 0 {name=M59 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 1130 0 0 {name=l235 lab=sense}
C {devices/lab_pin.sym} -1420 1100 0 0 {name=l236 lab=pbias}
C {devices/lab_pin.sym} -1380 1070 0 0 {name=l237 lab=VDDA}
C {devices/lab_pin.sym} -1380 1100 0 0 {name=l238 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1600 1100 0 0 {name=M60 W=0.45 L=19 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 1130 0 0 {name=l239 lab=sense}
C {devices/lab_pin.sym} -1620 1100 0 0 {name=l240 lab=pbias}
C {devices/lab_pin.sym} -1580 1070 0 0 {name=l241 lab=VDDA}
C {devices/lab_pin.sym} -1580 1100 0 0 {name=l242 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M61 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l243 lab=sense}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l244 lab=boost}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l245 lab=sense_s}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l246 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M62 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l247 lab=sense_s}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l248 lab=nbias}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l249 lab=sense_0}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l250 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M63 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l251 lab=sense_0}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l252 lab=nbias}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l253 lab=VSSA}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l254 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M64 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l255 lab=sense_s}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l256 lab=nbias}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l257 lab=sense_1}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l258 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M65 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l259 lab=sense_1}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l260 lab=nbias}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l261 lab=VSSA}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l262 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=M66 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l263 lab=sense_s}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l264 lab=nbias}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l265 lab=sense_2}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l266 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M67 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l267 lab=sense_2}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l268 lab=nbias}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l269 lab=VSSA}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l270 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M68 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l271 lab=sense_s}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l272 lab=nbias}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l273 lab=sense_3}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l274 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M69 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l275 lab=sense_3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l276 lab=nbias}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l277 lab=VSSA}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l278 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=M70 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l279 lab=sense_s}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l280 lab=nbias}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l281 lab=sense_4}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l282 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=M71 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l283 lab=sense_4}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l284 lab=nbias}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l285 lab=VSSA}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l286 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M72 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l287 lab=sense_s}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l288 lab=nbias}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l289 lab=sense_5}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l290 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M73 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l291 lab=sense_5}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l292 lab=nbias}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l293 lab=VSSA}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l294 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M74 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l295 lab=sense_s}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l296 lab=nbias}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l297 lab=sense_6}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l298 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M75 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l299 lab=sense_6}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l300 lab=nbias}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l301 lab=VSSA}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l302 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=M76 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l303 lab=sense_s}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l304 lab=nbias}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l305 lab=sense_7}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l306 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M77 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l307 lab=sense_7}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l308 lab=nbias}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l309 lab=VSSA}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l310 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=M78 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l311 lab=sense_s}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l312 lab=nbias}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l313 lab=sense_8}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l314 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=M79 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l315 lab=sense_8}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l316 lab=nbias}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l317 lab=VSSA}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l318 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=M80 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 0 {name=l319 lab=sense_s}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l320 lab=nbias}
C {devices/lab_pin.sym} 2420 1330 0 0 {name=l321 lab=sense_9}
C {devices/lab_pin.sym} 2420 1300 0 0 {name=l322 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=M81 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l323 lab=sense_9}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l324 lab=nbias}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l325 lab=VSSA}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l326 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=M82 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1270 0 0 {name=l327 lab=sense_s}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l328 lab=nbias}
C {devices/lab_pin.sym} 2620 1330 0 0 {name=l329 lab=sense_10}
C {devices/lab_pin.sym} 2620 1300 0 0 {name=l330 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=M83 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1470 0 0 {name=l331 lab=sense_10}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l332 lab=nbias}
C {devices/lab_pin.sym} 2620 1530 0 0 {name=l333 lab=VSSA}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l334 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1300 0 0 {name=M84 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l335 lab=sense_s}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l336 lab=nbias}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l337 lab=sense_11}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=l338 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M85 W=1.5 L=10 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l339 lab=sense_11}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l340 lab=nbias}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l341 lab=VSSA}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l342 lab=VSSA}
T {holds the sense node low in power-down and while the core kick is on} 300 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M86 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l343 lab=sense}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l344 lab=enb}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l345 lab=VSSA}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l346 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M87 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l347 lab=sense}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l348 lab=kick}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l349 lab=VSSA}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l350 lab=VSSA}
T {kick driver} 600 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=M88 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l351 lab=boost}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l352 lab=sense}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l353 lab=VDDA}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l354 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M89 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l355 lab=boost}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l356 lab=sense}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l357 lab=VSSA}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l358 lab=VSSA}
T {bias line kick: switch and a W 20 L 1 limiter on the n mirror, a few uA} 900 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M90 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l359 lab=pbias}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l360 lab=boost}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l361 lab=limit}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l362 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M91 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l363 lab=limit}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l364 lab=nbias}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l365 lab=VSSA}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l366 lab=VSSA}
T {typed out by cells/gen_arrays.py, edit that script and not this file} -400 -400 0 0 0.2 0.2 {}
