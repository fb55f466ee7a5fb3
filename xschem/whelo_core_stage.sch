v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring stage, two starved inverters and a cross-coupled latch} -300 -340 0 0 0.4 0.4 {}
T {Every inverter has its own tail and head. A latch sharing the main pair would
cancel the main pull-up on each edge and stall the node near the tail's Vdsat.} -300 -300 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -80 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=TAIL}
C {ipin.sym} -300 0 0 0 {name=p6 lab=HEAD}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p8 lab=VSS}
T {main, INP to OUTP} -20 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MHEADP W=86.4 L=0.3 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=HEAD}
C {lab_pin.sym} 20 -180 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=main_p_head}
C {lab_pin.sym} 20 -150 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MUPP W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -90 2 0 {name=l6 lab=main_p_head}
C {lab_pin.sym} 20 -30 2 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 20 -60 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MDOWNP W=2.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 30 2 0 {name=l10 lab=OUTP}
C {lab_pin.sym} 20 90 2 0 {name=l11 lab=main_p_tail}
C {lab_pin.sym} 20 60 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MTAILP W=28.8 L=0.35 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 120 2 0 {name=l14 lab=main_p_tail}
C {lab_pin.sym} 20 180 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 2 0 {name=l16 lab=VSS}
T {main, INN to OUTN} 280 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MHEADN W=86.4 L=0.3 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l17 lab=HEAD}
C {lab_pin.sym} 320 -180 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 320 -120 2 0 {name=l19 lab=main_n_head}
C {lab_pin.sym} 320 -150 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MUPN W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 320 -90 2 0 {name=l22 lab=main_n_head}
C {lab_pin.sym} 320 -30 2 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 320 -60 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MDOWNN W=2.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 320 30 2 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 320 90 2 0 {name=l27 lab=main_n_tail}
C {lab_pin.sym} 320 60 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MTAILN W=28.8 L=0.35 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 320 120 2 0 {name=l30 lab=main_n_tail}
C {lab_pin.sym} 320 180 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 150 2 0 {name=l32 lab=VSS}
T {main pair: tail and head at 8x the core
diodes, so 560 uA at ITAIL = 70 uA. Fingers
of 3.6 um (NMOS) and 10.8 um (PMOS), the
diodes' own, so every mirror bins alike.
Head L = 0.3 because a 0.15 um PMOS mirror
loses half its current to DIBL at ss_cold.
Tail L = 0.35 to match the ITAIL diode.
PMOS switch 10 um in two fingers on a shared
drain: at ss_cold its source sits a head Vdsat
below 1.62 V, and it sets the top of the range.} -20 220 0 0 0.2 0.2 {}
T {latch, OUTN to OUTP} 580 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MLHEADP W=32.4 L=0.3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l33 lab=HEAD}
C {lab_pin.sym} 620 -180 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -120 2 0 {name=l35 lab=latch_p_head}
C {lab_pin.sym} 620 -150 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MLUPP W=2.2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 620 -90 2 0 {name=l38 lab=latch_p_head}
C {lab_pin.sym} 620 -30 2 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 620 -60 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MLDOWNP W=0.85 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 620 30 2 0 {name=l42 lab=OUTP}
C {lab_pin.sym} 620 90 2 0 {name=l43 lab=latch_p_tail}
C {lab_pin.sym} 620 60 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MLTAILP W=10.8 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 620 120 2 0 {name=l46 lab=latch_p_tail}
C {lab_pin.sym} 620 180 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 150 2 0 {name=l48 lab=VSS}
T {latch, OUTP to OUTN} 880 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MLHEADN W=32.4 L=0.3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l49 lab=HEAD}
C {lab_pin.sym} 920 -180 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 920 -120 2 0 {name=l51 lab=latch_n_head}
C {lab_pin.sym} 920 -150 2 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MLUPN W=2.2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -60 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 920 -90 2 0 {name=l54 lab=latch_n_head}
C {lab_pin.sym} 920 -30 2 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 920 -60 2 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MLDOWNN W=0.85 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 920 30 2 0 {name=l58 lab=OUTN}
C {lab_pin.sym} 920 90 2 0 {name=l59 lab=latch_n_tail}
C {lab_pin.sym} 920 60 2 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MLTAILN W=10.8 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l61 lab=TAIL}
C {lab_pin.sym} 920 120 2 0 {name=l62 lab=latch_n_tail}
C {lab_pin.sym} 920 180 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 150 2 0 {name=l64 lab=VSS}
T {latch pair: 3/8 of the main pair in every
device (3 of 8 head fingers, 3 of 8 tail
fingers), so an edge keeps about 5/8 of the
main current. Switch NMOS 0.85 um, twice
minimum, for I/Q matching.} 580 220 0 0 0.2 0.2 {}
