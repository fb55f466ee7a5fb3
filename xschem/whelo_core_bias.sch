v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core bias, tail and head gate lines} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ITAIL}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=PD}
C {opin.sym} -300 -120 0 0 {name=p3 lab=HEAD}
C {opin.sym} -300 -80 0 0 {name=p4 lab=PDB}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
T {tail line} -20 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MDIODE W=3.6 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=ITAIL}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=ITAIL}
C {lab_pin.sym} 20 90 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=VSS}
T {ITAIL diode, the tail line itself,
one finger of the tails' own 3.6 x 0.35 um.
0.35 um long for matching, 0.94 V at
ss_cold and 96 uA, below the DAC's 0.95 V} -20 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MTAILOFF W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 20 -90 2 0 {name=l6 lab=ITAIL}
C {lab_pin.sym} 20 -30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -60 2 0 {name=l8 lab=VSS}
T {PD clamp, 1 um holds the line
within mV of VSS against DAC leakage} 40 -80 0 0 0.2 0.2 {}
T {head line} 280 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MHEADDIODE W=10.8 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l9 lab=HEAD}
C {lab_pin.sym} 320 -180 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -120 2 0 {name=l11 lab=HEAD}
C {lab_pin.sym} 320 -150 2 0 {name=l12 lab=VDD}
T {head diode, at the same current
density, L and finger as the ring heads} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MHEADCOPY W=3.6 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=ITAIL}
C {lab_pin.sym} 320 30 2 0 {name=l14 lab=HEAD}
C {lab_pin.sym} 320 90 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 2 0 {name=l16 lab=VSS}
T {1:1 copy of ITAIL, the diode's own finger} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MHEADOFF W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l17 lab=PDB}
C {lab_pin.sym} 320 -90 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 320 -30 2 0 {name=l19 lab=HEAD}
C {lab_pin.sym} 320 -60 2 0 {name=l20 lab=VDD}
T {PD clamp, 1 um} 340 -80 0 0 0.2 0.2 {}
T {PD complement} 580 -240 0 0 0.3 0.3 {}
T {minimum logic, high-Vt PMOS
for leakage in PD} 640 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -150 0 0 {name=MPDBUP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l21 lab=PD}
C {lab_pin.sym} 620 -180 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -120 2 0 {name=l23 lab=PDB}
C {lab_pin.sym} 620 -150 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MPDBDOWN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 620 -90 2 0 {name=l26 lab=PDB}
C {lab_pin.sym} 620 -30 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -60 2 0 {name=l28 lab=VSS}
