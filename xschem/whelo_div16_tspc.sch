v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=PD}
C {opin.sym} 1500 -300 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} -400 -300 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -400 -260 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1500 -300 0 1 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} -400 -220 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -180 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {Q is fed back as D: the stage toggles on every rising CLK edge.} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=x_stack}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {two PMOS in series, so twice the minimum width
lets X rise within a low phase at ss_cold} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=x_stack}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {as MP1} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l16 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {minimum, X falls through one device} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l19 sig_type=std_logic lab=y}
C {lab_pin.sym} 680 -100 0 0 {name=l20 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {minimum, Y has the whole low phase to precharge} 790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 720 30 0 1 {name=l23 sig_type=std_logic lab=y_stack}
C {lab_pin.sym} 680 0 0 0 {name=l24 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {clock device on top, so y_stack sits at VSS in PD} 790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l26 sig_type=std_logic lab=y_stack}
C {lab_pin.sym} 720 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {minimum, like every clocked device, to keep
the previous stage lightly loaded} 790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -70 0 1 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 -100 0 0 {name=l32 sig_type=std_logic lab=y}
C {lab_pin.sym} 1420 -100 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {standard Vt although it is off in PD. An HVT device
here cut the top frequency at ss_cold to 1.75 GHz} 1490 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l34 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 30 0 1 {name=l35 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1380 0 0 0 {name=l36 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 0 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {minimum, clocked} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l38 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1420 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l40 sig_type=std_logic lab=y}
C {lab_pin.sym} 1420 100 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {minimum, Q has a whole high phase to fall} 1490 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MHOLD W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l42 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l44 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 300 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {holds Q low in PD. CLK is low there as well,
so X and Y are driven high and nothing fights} 1490 290 0 0 0.2 0.2 {}
