v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=IREF}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=PD}
C {opin.sym} -900 -320 0 0 {name=p3 lab=VBP}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=Minv_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -100 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -70 0 1 {name=l3 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -580 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {L 0.25 because a 0.15 PMOS leaks 30 nA/um at ff_hot} -510 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 50 0 0 {name=Minv_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 20 0 1 {name=l5 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -620 50 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 50 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {small, drives two switch gates} -510 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -250 0 0 {name=Mpass_n W=20 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -120 -250 0 0 {name=l10 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -80 -220 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {wide so it stays in triode at ss_cold despite body effect} -10 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=Mpass_p W=10 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -120 -400 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} -80 -370 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {dumps the 1 pF pin while it is near VDD, where Mpass_n is a weak follower} -10 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=Mdiode_n W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -120 100 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20 uA in 5 um fingers, wide for gm because the IREF node settles as 1.6 pF over gm} -10 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Mcopy_n W=120 L=0.5 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 100 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {x4 copy of Mdiode_n, 80 uA} 890 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=Mclamp_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -120 300 0 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} -80 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {holds nbias at VSS in PD against pass leakage} -10 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=Mdiode_p W=160 L=1 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -250 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -220 0 1 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -250 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {80 uA, same 1 x 1 um fingers as the DAC unit} 890 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mpullup_p W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l34 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 820 -370 0 1 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {only holds VBP at VDD in PD} 890 -425 0 0 0.2 0.2 {}
C {capa.sym} 1500 -100 0 0 {name=Cw_vbp
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 -130 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1500 -70 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {est. wire} 1530 -110 0 0 0.2 0.2 {}
C {capa.sym} 1500 100 0 0 {name=Cw_nbias
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 70 0 1 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 130 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {est. wire} 1530 90 0 0 0.2 0.2 {}
