v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode detector} -300 -300 0 0 0.4 0.4 {}
T {COMMON rises when both outputs of a stage stay high for a few ns, which only the
stable common-mode state does. A normal edge overlaps for under 0.2 ns.} -300 -260 0 0 0.2 0.2 {}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -100 0 0 {name=p3 lab=COMMON}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VSS}
T {both high} -20 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -110 0 0 {name=MBOTHUPA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -110 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 -140 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -80 2 0 {name=l3 lab=both_n}
C {lab_pin.sym} 20 -110 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 140 -110 0 0 {name=MBOTHUPB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 160 -140 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 160 -80 2 0 {name=l7 lab=both_n}
C {lab_pin.sym} 160 -110 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBOTHDOWNA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 -30 2 0 {name=l10 lab=both_n}
C {lab_pin.sym} 20 30 2 0 {name=l11 lab=both_stack}
C {lab_pin.sym} 20 0 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=MBOTHDOWNB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 20 60 2 0 {name=l14 lab=both_stack}
C {lab_pin.sym} 20 120 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 90 2 0 {name=l16 lab=VSS}
T {minimum NAND, a small load on the ring
nodes. The series NMOS pair puts its trip
point well above mid-supply.} 40 140 0 0 0.2 0.2 {}
T {filter} 300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -110 0 0 {name=MFILTERUP W=0.84 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -110 0 0 {name=l17 lab=both_n}
C {lab_pin.sym} 340 -140 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 340 -80 2 0 {name=l19 lab=COMMON}
C {lab_pin.sym} 340 -110 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MFILTERDOWN W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l21 lab=both_n}
C {lab_pin.sym} 340 -30 2 0 {name=l22 lab=COMMON}
C {lab_pin.sym} 340 30 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MFILTERCAP W=2.5 L=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l25 lab=COMMON}
C {lab_pin.sym} 500 -30 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 500 30 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 500 0 2 0 {name=l28 lab=VSS}
T {long-channel inverter into about 50 fF of
gate: a few ns each way, so edge overlaps
are ignored and a detected state is held
long enough for the whole ring to be forced} 300 60 0 0 0.2 0.2 {}
