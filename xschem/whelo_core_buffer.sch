v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer, two tapered inverters} -260 -220 0 0 0.4 0.4 {}
C {ipin.sym} -260 -120 0 0 {name=p1 lab=IN}
C {opin.sym} -260 -80 0 0 {name=p2 lab=OUT}
C {iopin.sym} -260 -40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -260 0 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -90 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=middle}
C {lab_pin.sym} 20 -60 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=1.26 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 30 2 0 {name=l6 lab=middle}
C {lab_pin.sym} 20 90 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 2 0 {name=l8 lab=VSS}
T {Input pair kept small, since it loads the
ring node. A standard-Vt PMOS and a 1.26 um
NMOS give it the drive that sets the I/Q
spread on a slow, cold die, where an HVT
PMOS had little overdrive.} -80 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -60 0 0 {name=MP2 W=7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l9 lab=middle}
C {lab_pin.sym} 260 -90 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 260 -30 2 0 {name=l11 lab=OUT}
C {lab_pin.sym} 260 -60 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MN2 W=2.2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l13 lab=middle}
C {lab_pin.sym} 260 30 2 0 {name=l14 lab=OUT}
C {lab_pin.sym} 260 90 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 260 60 2 0 {name=l16 lab=VSS}
T {drives 50 fF of mixer gates and 3 fF of
divider input. 7 um keeps the high level at
the rail at 1.35 GHz, ff and 1.62 V, where
5 um reached only 85% of the supply.} 180 130 0 0 0.2 0.2 {}
T {High-Vt output PMOS, since a 0.15 um
standard PMOS leaks 29 nA/um at ff_hot.} 180 200 0 0 0.2 0.2 {}
