v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp comparator} 0 -460 0 0 0.3 0.3 {}
T {Typed out by cells/gen_osc.py from its device tables} 0 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 140 -300 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 280 -300 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 420 -300 0 0 {name=p4 lab=ramp}
C {devices/ipin.sym} 560 -300 0 0 {name=p5 lab=veb}
C {devices/iopin.sym} 700 -300 0 0 {name=p6 lab=icomp}
C {devices/opin.sym} 840 -300 0 0 {name=p7 lab=trip}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbias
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {icomp diode, the unit of every nfet mirror here} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Moff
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
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSSA}
T {holds the bias off while en is low} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=Menp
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
C {devices/lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Menn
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
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSSA}
T {logic nfet} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mt1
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
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VSSA}
T {tail, three units for 300 nA} 1620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mt2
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
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {bias unit, long L for output resistance} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mt3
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSSA}
T {bias unit, long L for output resistance} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=Mina
L=0.5
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 270 0 0 {name=l29 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=veb}
C {devices/lab_pin.sym} 440 330 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 300 0 0 {name=l32 sig_type=std_logic lab=VSSA}
T {weak inversion pair, low V_GS keeps the tail in saturation at 0.52 V inputs} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=Minb
L=0.5
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 270 0 0 {name=l33 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 860 330 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 300 0 0 {name=l36 sig_type=std_logic lab=VSSA}
T {matches ina} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=Mla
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
C {devices/lab_pin.sym} 1280 330 0 0 {name=l37 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {mirror load, out1 rests at VDDA} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=Mlb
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
C {devices/lab_pin.sym} 1700 330 0 0 {name=l41 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l42 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {matches la} 1620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mhold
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
C {devices/lab_pin.sym} 2120 330 0 0 {name=l45 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {parks out1 at VDDA while en is low, L 0.5 for low leakage} 2040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mgain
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
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {same size as la, so out1 swings one V_SG whatever VDDA is} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=Msink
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
C {devices/lab_pin.sym} 440 570 0 0 {name=l53 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 400 600 0 0 {name=l54 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 440 630 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 440 600 0 0 {name=l56 sig_type=std_logic lab=VSSA}
T {100 nA second-stage load, on only after a trip} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=Mclr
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
C {devices/lab_pin.sym} 860 570 0 0 {name=l57 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 630 0 0 {name=l59 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 860 600 0 0 {name=l60 sig_type=std_logic lab=VSSA}
T {holds out2 low while en is low} 780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=Mi1p
L=4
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
C {devices/lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l62 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {longer L holds trip high well past the reset pulse} 1200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=Mi1n
L=1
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
C {devices/lab_pin.sym} 1700 570 0 0 {name=l65 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l66 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l67 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l68 sig_type=std_logic lab=VSSA}
T {long L limits crossover current on the slow out2 edge} 1620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=Mi2p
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
C {devices/lab_pin.sym} 2120 630 0 0 {name=l69 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l70 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)} 2040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mi2n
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
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VSSA}
T {logic nfet} -60 960 0 0 0.2 0.2 {}
