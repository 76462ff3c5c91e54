v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp, reset switch and one-shot} 0 -460 0 0 0.3 0.3 {}
T {Typed out by cells/gen_osc.py from its device tables} 0 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 140 -300 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 280 -300 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 420 -300 0 0 {name=p4 lab=osc_en}
C {devices/iopin.sym} 560 -300 0 0 {name=p5 lab=ramp}
C {devices/iopin.sym} 700 -300 0 0 {name=p6 lab=ishot}
C {devices/ipin.sym} 840 -300 0 0 {name=p7 lab=trip}
C {devices/opin.sym} 980 -300 0 0 {name=p8 lab=shot_gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSSA}
T {1.00 pF, with the core tap and the wiring about 1.04 pF, so the tt period is 7.9 us at word 15, 83 nA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Msw
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l3 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {R_on C near 0.5 ns at ss 0 C 1.62 V, so the 36 ns reset there spans some 70 time constants} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mdum
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l7 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=VSSA}
T {half-width dummy takes back the switch's channel charge} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=Mrbp
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mrbn
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=VSSA}
T {logic nfet} 1620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mcd
L=0.15
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l19 sig_type=std_logic lab=ishot}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=ishot}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l22 sig_type=std_logic lab=VSSA}
T {cascode diode, wide and short to keep ishot below 1.2 V for the tap at ss 0 C 1.62 V} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mbias
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 sig_type=std_logic lab=VSSA}
T {ishot diode, bias unit, long L for output resistance} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=Menp
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 330 0 0 {name=l27 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 400 300 0 0 {name=l28 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 270 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 300 0 0 {name=l30 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=Menn
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 270 0 0 {name=l31 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 330 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 860 300 0 0 {name=l34 sig_type=std_logic lab=VSSA}
T {logic nfet} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=Moff
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l35 sig_type=std_logic lab=ishot}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l37 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l38 sig_type=std_logic lab=VSSA}
T {holds the bias off while en is low} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=Moffb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l39 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l40 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l41 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l42 sig_type=std_logic lab=VSSA}
T {holds the mirror gates at VSSA while en is low} 1620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mpre
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l43 sig_type=std_logic lab=tnode}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l44 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l46 sig_type=std_logic lab=VDDA}
T {precharges the timing node while trip is low, narrow so its gate kicks the node little} 2040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mcas
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=tnode}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=ishot}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=cascode_source}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=VSSA}
T {cascode, without it the unit current rises 5 % from 1.62 to 1.98 V and the width falls 9 ns/V} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=Mbleed
L=16
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 570 0 0 {name=l51 sig_type=std_logic lab=cascode_source}
C {devices/lab_pin.sym} 400 600 0 0 {name=l52 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 600 0 0 {name=l54 sig_type=std_logic lab=VSSA}
T {10 nA keeps the cascode source one V_GS below ishot between pulses, whatever VDDA is} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=Mdis
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 570 0 0 {name=l55 sig_type=std_logic lab=cascode_source}
C {devices/lab_pin.sym} 820 600 0 0 {name=l56 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=unit_drain}
C {devices/lab_pin.sym} 860 600 0 0 {name=l58 sig_type=std_logic lab=VSSA}
T {switches under the cascode, narrow so its gate kicks the cascode source little} 780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 600 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l59 sig_type=std_logic lab=cascode_source}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l60 sig_type=std_logic lab=VSSA}
T {18 fF holds the cascode source when the switch closes onto the unit drains} 1200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=Msrc1
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l61 sig_type=std_logic lab=unit_drain}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l62 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l64 sig_type=std_logic lab=VSSA}
T {four ishot units discharge the timing node at 400 nA} 1620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=Msrc2
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l65 sig_type=std_logic lab=unit_drain}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l66 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l67 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l68 sig_type=std_logic lab=VSSA}
T {bias unit, long L for output resistance} 2040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Msrc3
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 sig_type=std_logic lab=unit_drain}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 sig_type=std_logic lab=VSSA}
T {bias unit, long L for output resistance} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=Msrc4
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 870 0 0 {name=l73 sig_type=std_logic lab=unit_drain}
C {devices/lab_pin.sym} 400 900 0 0 {name=l74 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 440 930 0 0 {name=l75 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 900 0 0 {name=l76 sig_type=std_logic lab=VSSA}
T {bias unit, long L for output resistance} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 900 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 870 0 0 {name=l77 sig_type=std_logic lab=tnode}
C {devices/lab_pin.sym} 840 930 0 0 {name=l78 sig_type=std_logic lab=VSSA}
T {8 fF plus the det gate, width C V_SG / 400 nA} 780 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=Mdet
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l79 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l80 sig_type=std_logic lab=tnode}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l81 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l82 sig_type=std_logic lab=VDDA}
T {fires one V_SG below VDDA, so the width does not follow the supply} 1200 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=Mload
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l83 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l84 sig_type=std_logic lab=shot_gate}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l85 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l86 sig_type=std_logic lab=VSSA}
T {100 nA detector load, bias unit, long L for output resistance} 1620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=Mtbp
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l87 sig_type=std_logic lab=tripb}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l88 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l89 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l90 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 2040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mtbn
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 sig_type=std_logic lab=tripb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l92 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l93 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l94 sig_type=std_logic lab=VSSA}
T {logic nfet} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=Mdres
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l95 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l96 sig_type=std_logic lab=tripb}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l97 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l98 sig_type=std_logic lab=VSSA}
T {clears det once trip falls, so detb sees no slow edge, and holds it low while en is low} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=Mdbp
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l99 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l100 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l102 sig_type=std_logic lab=VDDA}
T {weak pull-up} 780 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=Mdbn
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l103 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l104 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l105 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l106 sig_type=std_logic lab=VSSA}
T {strong pull-down puts the threshold near 0.5 V at every supply} 1200 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=Mxp1
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l107 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l108 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l110 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 1620 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=Mxp2
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l111 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l112 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l113 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l114 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 2040 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mxn1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l115 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l116 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l117 sig_type=std_logic lab=pulse_s}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l118 sig_type=std_logic lab=VSSA}
T {logic nfet in a stack, twice the width} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500 0 0 {name=Mxn2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l119 sig_type=std_logic lab=pulse_s}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l120 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l121 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l122 sig_type=std_logic lab=VSSA}
T {logic nfet in a stack, twice the width} 360 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=Mr1
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l123 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l124 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l126 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 780 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1500 0 0 {name=Mr2
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l127 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l128 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l129 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l130 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 1200 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1500 0 0 {name=Mr3
L=0.35
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l131 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l132 sig_type=std_logic lab=osc_en}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l133 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l134 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 1620 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=Mr4
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l135 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l136 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l137 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l138 sig_type=std_logic lab=VSSA}
T {logic nfet in a stack, twice the width} 2040 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mr5
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l139 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l140 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l141 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l142 sig_type=std_logic lab=VSSA}
T {logic nfet in a stack, twice the width} -60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=Mr6
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1770 0 0 {name=l143 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l144 sig_type=std_logic lab=osc_en}
C {devices/lab_pin.sym} 440 1830 0 0 {name=l145 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l146 sig_type=std_logic lab=VSSA}
T {logic nfet in a stack, twice the width} 360 1860 0 0 0.2 0.2 {}
