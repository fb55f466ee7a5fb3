v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=CODE0}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=CODE1}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=CODE2}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=CODE3}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=CODE4}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=CODE5}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=CODE6}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=PD}
C {ipin.sym} -900 -80 0 0 {name=p9 lab=VBP}
C {opin.sym} -900 -40 0 0 {name=p10 lab=ITAIL}
C {iopin.sym} -900 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -900 40 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=Msource_offset W=80 L=1 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=drain_offset}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {40 uA as 80 unit fingers} -310 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=Mswitch_offset W=80 L=0.25 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l5 sig_type=std_logic lab=drain_offset}
C {lab_pin.sym} -420 -150 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} -380 -120 0 1 {name=l7 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} -380 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {one finger per source finger, as in the bits} -310 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Msource0 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {0.5 uA LSB as one 1 x 1 um finger, so every bit sits in the same model bin} 490 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=Mswitch0 W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l13 sig_type=std_logic lab=drain0}
C {lab_pin.sym} 380 -150 0 0 {name=l14 sig_type=std_logic lab=code_n0}
C {lab_pin.sym} 420 -120 0 1 {name=l15 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 420 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {L 0.25 because an off switch at 0.15 leaks 30 nA/um into ITAIL at ff_hot} 490 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Minv0_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l18 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 20 -120 0 1 {name=l19 sig_type=std_logic lab=code_n0}
C {lab_pin.sym} 20 -150 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {L 0.25 to cut PD leakage} 90 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Minv0_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=code_n0}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=Msource1 W=2 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 -270 0 1 {name=l27 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1320 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {2 unit fingers} 1390 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=Mswitch1 W=2 L=0.25 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l29 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1280 -150 0 0 {name=l30 sig_type=std_logic lab=code_n1}
C {lab_pin.sym} 1320 -120 0 1 {name=l31 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 1320 -150 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {2 fingers, matched to the source} 1390 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=Minv1_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l34 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 920 -120 0 1 {name=l35 sig_type=std_logic lab=code_n1}
C {lab_pin.sym} 920 -150 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {code inverter} 990 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Minv1_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=code_n1}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=Msource2 W=4 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 -270 0 1 {name=l43 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 2220 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {4 unit fingers} 2290 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -150 0 0 {name=Mswitch2 W=4 L=0.25 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 1 {name=l45 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 2180 -150 0 0 {name=l46 sig_type=std_logic lab=code_n2}
C {lab_pin.sym} 2220 -120 0 1 {name=l47 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 2220 -150 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {4 fingers, matched to the source} 2290 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=Minv2_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -150 0 0 {name=l50 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1820 -120 0 1 {name=l51 sig_type=std_logic lab=code_n2}
C {lab_pin.sym} 1820 -150 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {code inverter} 1890 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Minv2_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 sig_type=std_logic lab=code_n2}
C {lab_pin.sym} 1780 0 0 0 {name=l54 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1820 30 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=Msource3 W=8 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 -300 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3120 -270 0 1 {name=l59 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 3120 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {8 unit fingers} 3190 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -150 0 0 {name=Mswitch3 W=8 L=0.25 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 1 {name=l61 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 3080 -150 0 0 {name=l62 sig_type=std_logic lab=code_n3}
C {lab_pin.sym} 3120 -120 0 1 {name=l63 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 3120 -150 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {8 fingers, matched to the source} 3190 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -150 0 0 {name=Minv3_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -150 0 0 {name=l66 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 2720 -120 0 1 {name=l67 sig_type=std_logic lab=code_n3}
C {lab_pin.sym} 2720 -150 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {code inverter} 2790 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Minv3_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l69 sig_type=std_logic lab=code_n3}
C {lab_pin.sym} 2680 0 0 0 {name=l70 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 2720 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Msource4 W=16 L=1 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 430 0 1 {name=l75 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 420 400 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {16 unit fingers} 490 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 550 0 0 {name=Mswitch4 W=16 L=0.25 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l77 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 380 550 0 0 {name=l78 sig_type=std_logic lab=code_n4}
C {lab_pin.sym} 420 580 0 1 {name=l79 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 420 550 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {16 fingers, matched to the source} 490 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Minv4_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 550 0 0 {name=l82 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 20 580 0 1 {name=l83 sig_type=std_logic lab=code_n4}
C {lab_pin.sym} 20 550 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {code inverter} 90 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Minv4_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l85 sig_type=std_logic lab=code_n4}
C {lab_pin.sym} -20 700 0 0 {name=l86 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 20 730 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=Msource5 W=32 L=1 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 430 0 1 {name=l91 sig_type=std_logic lab=drain5}
C {lab_pin.sym} 1320 400 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {32 unit fingers} 1390 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 550 0 0 {name=Mswitch5 W=32 L=0.25 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l93 sig_type=std_logic lab=drain5}
C {lab_pin.sym} 1280 550 0 0 {name=l94 sig_type=std_logic lab=code_n5}
C {lab_pin.sym} 1320 580 0 1 {name=l95 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 1320 550 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {32 fingers, matched to the source} 1390 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=Minv5_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 550 0 0 {name=l98 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 920 580 0 1 {name=l99 sig_type=std_logic lab=code_n5}
C {lab_pin.sym} 920 550 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {code inverter} 990 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=Minv5_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l101 sig_type=std_logic lab=code_n5}
C {lab_pin.sym} 880 700 0 0 {name=l102 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 920 730 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=Msource6 W=64 L=1 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 400 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 430 0 1 {name=l107 sig_type=std_logic lab=drain6}
C {lab_pin.sym} 2220 400 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {64 unit fingers} 2290 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 550 0 0 {name=Mswitch6 W=64 L=0.25 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 520 0 1 {name=l109 sig_type=std_logic lab=drain6}
C {lab_pin.sym} 2180 550 0 0 {name=l110 sig_type=std_logic lab=code_n6}
C {lab_pin.sym} 2220 580 0 1 {name=l111 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 2220 550 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {64 fingers, matched to the source} 2290 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=Minv6_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 550 0 0 {name=l114 sig_type=std_logic lab=CODE6}
C {lab_pin.sym} 1820 580 0 1 {name=l115 sig_type=std_logic lab=code_n6}
C {lab_pin.sym} 1820 550 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {code inverter} 1890 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=Minv6_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l117 sig_type=std_logic lab=code_n6}
C {lab_pin.sym} 1780 700 0 0 {name=l118 sig_type=std_logic lab=CODE6}
C {lab_pin.sym} 1820 730 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} -400 300 0 0 {name=Cw_vbp
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -400 270 0 1 {name=l121 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -400 330 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {est. wire} -370 290 0 0 0.2 0.2 {}
C {capa.sym} -400 500 0 0 {name=Cw_itail
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -400 470 0 1 {name=l123 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} -400 530 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {est. wire} -370 490 0 0 0.2 0.2 {}
