v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=PDB}
C {opin.sym} 1000 -300 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} -400 -300 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} -400 -260 0 0 {name=l2 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1000 -300 0 1 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -400 -220 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -180 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {CLK follows CK and is held low in PD, whatever level CK rests at.} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPCK W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {minimum on CK, so each LO line sees
about 1.5 fF} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPEN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 100 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {minimum, PDB is static while running} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l14 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 20 280 0 1 {name=l15 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 250 0 0 {name=l16 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {CK device next to the output, the enable
device at VSS keeps stack at VSS} 90 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l18 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 350 0 0 {name=l20 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {minimum, as MNCK} 90 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -100 0 0 {name=MPINV W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l23 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 680 -100 0 0 {name=l24 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 720 -100 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {drives the first stage clock (four gates).
HVT because it is off in PD, where a standard
PMOS leaks about 20 nA at ff_hot} 790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNINV W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l28 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 720 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {minimum, the falling CLK edge is not critical} 790 90 0 0 0.2 0.2 {}
