v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring hold until the bias lines are up} -300 -340 0 0 0.4 0.4 {}
T {With third-strength latches the ring also has a stable common-mode state,
so we keep it in the PD-forced state until the head line carries current,
and force it again whenever stage 1 is found common-mode (COMMON).
HOLD = PD or (head copy weaker than tail copy) or COMMON.} -300 -300 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ITAIL}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=HEAD}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=PDB}
C {ipin.sym} -300 -40 0 0 {name=p9 lab=COMMON}
C {opin.sym} -300 0 0 0 {name=p5 lab=HOLD}
C {opin.sym} -300 40 0 0 {name=p6 lab=HOLDB}
C {iopin.sym} -300 80 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p8 lab=VSS}
T {bias detector} -20 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MSENSEUP W=2.16 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=HEAD}
C {lab_pin.sym} 20 -180 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=sense}
C {lab_pin.sym} 20 -150 2 0 {name=l4 lab=VDD}
T {ITAIL / 5 from the head line} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MSENSEDOWNA W=0.9 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=ITAIL}
C {lab_pin.sym} 20 -80 2 0 {name=l6 lab=sense}
C {lab_pin.sym} 20 -20 2 0 {name=l7 lab=sense_stack}
C {lab_pin.sym} 20 -50 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MSENSEDOWNB W=0.9 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l37 lab=ITAIL}
C {lab_pin.sym} 20 10 2 0 {name=l38 lab=sense_stack}
C {lab_pin.sym} 20 70 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 40 2 0 {name=l40 lab=VSS}
T {about ITAIL / 8 from the tail line, so sense goes high
once the head line delivers about 40% of its current.
Two 0.9 um devices in series, because a single 0.45 um
copy carries up to 2.3x its share (narrow-width effect)
and held the ring at ff_hot.} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MSENSECLEAR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 220 -80 2 0 {name=l10 lab=sense}
C {lab_pin.sym} 220 -20 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -50 2 0 {name=l12 lab=VSS}
T {both copies are off in PD, so
sense is cleared to keep it
from floating} 240 -10 0 0 0.2 0.2 {}
T {HOLD = NAND(PDB, sense, not COMMON)} 380 -240 0 0 0.3 0.3 {}
T {small logic, high-Vt PMOS
for leakage in PD} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -150 0 0 {name=MNANDUPA W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l13 lab=PDB}
C {lab_pin.sym} 420 -180 2 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -120 2 0 {name=l15 lab=HOLD}
C {lab_pin.sym} 420 -150 2 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 540 -150 0 0 {name=MNANDUPB W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -150 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 560 -180 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 560 -120 2 0 {name=l19 lab=HOLD}
C {lab_pin.sym} 560 -150 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -30 0 0 {name=MNANDDOWNA W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l21 lab=PDB}
C {lab_pin.sym} 420 -60 2 0 {name=l22 lab=HOLD}
C {lab_pin.sym} 420 0 2 0 {name=l23 lab=nand_stack}
C {lab_pin.sym} 420 -30 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNANDDOWNB W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 420 30 2 0 {name=l26 lab=nand_stack}
C {lab_pin.sym} 420 90 2 0 {name=l27 lab=nand_stack2}
C {lab_pin.sym} 420 60 2 0 {name=l28 lab=VSS}
T {HOLDB} 680 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -150 0 0 {name=MHOLDBUP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l29 lab=HOLD}
C {lab_pin.sym} 720 -180 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} 720 -120 2 0 {name=l31 lab=HOLDB}
C {lab_pin.sym} 720 -150 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -30 0 0 {name=MHOLDBDOWN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l33 lab=HOLD}
C {lab_pin.sym} 720 -60 2 0 {name=l34 lab=HOLDB}
C {lab_pin.sym} 720 0 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 -30 2 0 {name=l36 lab=VSS}
T {drives the PMOS forcing gates} 740 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNANDDOWNC W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l41 lab=commonb}
C {lab_pin.sym} 420 120 2 0 {name=l42 lab=nand_stack2}
C {lab_pin.sym} 420 180 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 150 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 540 -60 0 0 {name=MNANDUPC W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -60 0 0 {name=l45 lab=commonb}
C {lab_pin.sym} 560 -90 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 560 -30 2 0 {name=l47 lab=HOLD}
C {lab_pin.sym} 560 -60 2 0 {name=l48 lab=VDD}
T {COMMON complement} 680 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 250 0 0 {name=MCOMMONUP W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l49 lab=COMMON}
C {lab_pin.sym} 720 220 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 720 280 2 0 {name=l51 lab=commonb}
C {lab_pin.sym} 720 250 2 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MCOMMONDOWN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l53 lab=COMMON}
C {lab_pin.sym} 720 310 2 0 {name=l54 lab=commonb}
C {lab_pin.sym} 720 370 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 340 2 0 {name=l56 lab=VSS}
