v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WHELO ring oscillator core} -400 -800 0 0 0.5 0.5 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=ITAIL}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=PD}
C {opin.sym} -400 -620 0 0 {name=p3 lab=LOIP}
C {opin.sym} -400 -580 0 0 {name=p4 lab=LOIN}
C {opin.sym} -400 -540 0 0 {name=p5 lab=LOQP}
C {opin.sym} -400 -500 0 0 {name=p6 lab=LOQN}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p8 lab=VSS}
T {bias and hold} -20 -740 0 0 0.3 0.3 {}
C {whelo_core_bias.sym} 0 -600 0 0 {name=xbias}
C {lab_pin.sym} -70 -620 0 0 {name=l1 lab=ITAIL}
C {lab_pin.sym} -70 -580 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 70 -620 2 0 {name=l3 lab=head}
C {lab_pin.sym} 70 -580 2 0 {name=l4 lab=pdb}
C {lab_pin.sym} 0 -670 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 0 -530 0 0 {name=l6 lab=VSS}
C {whelo_core_hold.sym} 300 -600 0 0 {name=xhold}
C {lab_pin.sym} 230 -630 0 0 {name=l7 lab=ITAIL}
C {lab_pin.sym} 230 -610 0 0 {name=l8 lab=head}
C {lab_pin.sym} 230 -590 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 230 -570 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 370 -620 2 0 {name=l11 lab=hold}
C {lab_pin.sym} 370 -580 2 0 {name=l12 lab=holdb}
C {lab_pin.sym} 300 -670 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 300 -530 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 230 -550 0 0 {name=l131 lab=common1}
T {common-mode detector on stage 1's LO outputs, and an equal one on stage 3's so that I and Q load alike} 920 -740 0 0 0.3 0.3 {}
T {The detectors read the buffered outputs, so they add no charge to the ring nodes. Each LO pin
sees about 2 fF more, against its 50 fF load.} 920 -700 0 0 0.2 0.2 {}
C {whelo_core_commonmode.sym} 1000 -600 0 0 {name=xcommon1}
C {lab_pin.sym} 940 -620 0 0 {name=l132 lab=LOIP}
C {lab_pin.sym} 940 -580 0 0 {name=l133 lab=LOIN}
C {lab_pin.sym} 1060 -600 2 0 {name=l134 lab=common1}
C {lab_pin.sym} 1000 -650 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1000 -550 0 0 {name=l136 lab=VSS}
C {whelo_core_commonmode.sym} 1200 -600 0 0 {name=xcommon3}
C {lab_pin.sym} 1140 -620 0 0 {name=l137 lab=LOQP}
C {lab_pin.sym} 1140 -580 0 0 {name=l138 lab=LOQN}
C {lab_pin.sym} 1260 -600 2 0 {name=l139 lab=dummy3_common}
C {lab_pin.sym} 1200 -650 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1200 -550 0 0 {name=l141 lab=VSS}
T {ring, placed 1, 4, 2, 3 so the crossover is no longer than the other wires} -20 -390 0 0 0.3 0.3 {}
C {whelo_core_stage.sym} 0 -250 0 0 {name=xstage1}
C {lab_pin.sym} -60 -270 0 0 {name=l19 lab=stage4_n}
C {lab_pin.sym} -60 -230 0 0 {name=l20 lab=stage4_p}
C {lab_pin.sym} 60 -270 2 0 {name=l21 lab=stage1_p}
C {lab_pin.sym} 60 -230 2 0 {name=l22 lab=stage1_n}
C {lab_pin.sym} -20 -190 0 0 {name=l23 lab=ITAIL}
C {lab_pin.sym} -40 -310 0 0 {name=l24 lab=head}
C {lab_pin.sym} 0 -310 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 -190 2 0 {name=l26 lab=VSS}
T {crossover} -140 -310 0 0 0.2 0.2 {}
C {whelo_core_stage.sym} 300 -250 0 0 {name=xstage2}
C {lab_pin.sym} 240 -270 0 0 {name=l27 lab=stage1_p}
C {lab_pin.sym} 240 -230 0 0 {name=l28 lab=stage1_n}
C {lab_pin.sym} 360 -270 2 0 {name=l29 lab=stage2_p}
C {lab_pin.sym} 360 -230 2 0 {name=l30 lab=stage2_n}
C {lab_pin.sym} 280 -190 0 0 {name=l31 lab=ITAIL}
C {lab_pin.sym} 260 -310 0 0 {name=l32 lab=head}
C {lab_pin.sym} 300 -310 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 320 -190 2 0 {name=l34 lab=VSS}
C {whelo_core_stage.sym} 600 -250 0 0 {name=xstage3}
C {lab_pin.sym} 540 -270 0 0 {name=l35 lab=stage2_p}
C {lab_pin.sym} 540 -230 0 0 {name=l36 lab=stage2_n}
C {lab_pin.sym} 660 -270 2 0 {name=l37 lab=stage3_p}
C {lab_pin.sym} 660 -230 2 0 {name=l38 lab=stage3_n}
C {lab_pin.sym} 580 -190 0 0 {name=l39 lab=ITAIL}
C {lab_pin.sym} 560 -310 0 0 {name=l40 lab=head}
C {lab_pin.sym} 600 -310 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 -190 2 0 {name=l42 lab=VSS}
C {whelo_core_stage.sym} 900 -250 0 0 {name=xstage4}
C {lab_pin.sym} 840 -270 0 0 {name=l43 lab=stage3_p}
C {lab_pin.sym} 840 -230 0 0 {name=l44 lab=stage3_n}
C {lab_pin.sym} 960 -270 2 0 {name=l45 lab=stage4_p}
C {lab_pin.sym} 960 -230 2 0 {name=l46 lab=stage4_n}
C {lab_pin.sym} 880 -190 0 0 {name=l47 lab=ITAIL}
C {lab_pin.sym} 860 -310 0 0 {name=l48 lab=head}
C {lab_pin.sym} 900 -310 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 920 -190 2 0 {name=l50 lab=VSS}
T {forced state: stage 1 I+ low and I- high, the rest following the ring} -20 60 0 0 0.3 0.3 {}
T {Stage 1 disagrees with its own main inverters while held, so its forcers must beat a main
pair at full current, with the tail line up and the head line still rising.} -20 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MFORCE1P W=2.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l67 lab=hold}
C {lab_pin.sym} 20 170 2 0 {name=l68 lab=stage1_p}
C {lab_pin.sym} 20 230 2 0 {name=l69 lab=VSS}
C {lab_pin.sym} 20 200 2 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 200 0 0 {name=MFORCE1N W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 200 0 0 {name=l71 lab=holdb}
C {lab_pin.sym} 140 170 2 0 {name=l72 lab=VDD}
C {lab_pin.sym} 140 230 2 0 {name=l73 lab=stage1_n}
C {lab_pin.sym} 140 200 2 0 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MFORCE2P W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=l75 lab=holdb}
C {lab_pin.sym} 260 170 2 0 {name=l76 lab=VDD}
C {lab_pin.sym} 260 230 2 0 {name=l77 lab=stage2_p}
C {lab_pin.sym} 260 200 2 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MFORCE2N W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l79 lab=hold}
C {lab_pin.sym} 380 170 2 0 {name=l80 lab=stage2_n}
C {lab_pin.sym} 380 230 2 0 {name=l81 lab=VSS}
C {lab_pin.sym} 380 200 2 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MFORCE3P W=2.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 200 0 0 {name=l83 lab=hold}
C {lab_pin.sym} 500 170 2 0 {name=l84 lab=stage3_p}
C {lab_pin.sym} 500 230 2 0 {name=l85 lab=VSS}
C {lab_pin.sym} 500 200 2 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MFORCE3N W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l87 lab=holdb}
C {lab_pin.sym} 620 170 2 0 {name=l88 lab=VDD}
C {lab_pin.sym} 620 230 2 0 {name=l89 lab=stage3_n}
C {lab_pin.sym} 620 200 2 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MFORCE4P W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l91 lab=holdb}
C {lab_pin.sym} 740 170 2 0 {name=l92 lab=VDD}
C {lab_pin.sym} 740 230 2 0 {name=l93 lab=stage4_p}
C {lab_pin.sym} 740 200 2 0 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MFORCE4N W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l95 lab=hold}
C {lab_pin.sym} 860 170 2 0 {name=l96 lab=stage4_n}
C {lab_pin.sym} 860 230 2 0 {name=l97 lab=VSS}
C {lab_pin.sym} 860 200 2 0 {name=l98 lab=VSS}
T {Stage 1: the NMOS must beat the main head at code 127 on a slow, hot die
at 1.62 V, where 1.3 um lost, and the PMOS holds I- at 0.73 VDD with the head line off.
Stage 3 gets the same pair so that it loads like stage 1, which keeps the
I/Q lag at 90 degrees. Stages 2 and 4 never fight their own inverters,
so small forcers do there.} -20 260 0 0 0.2 0.2 {}
T {2.0 um, stage 1 released from both high at ss, 70 C, code 127} 25 238 0 0 0.15 0.15 {}
T {6 um in two fingers, I- over 1.1 V} 145 238 0 0 0.15 0.15 {}
T {as stage 1, for I/Q} 505 238 0 0 0.15 0.15 {}
T {as stage 1, for I/Q} 625 238 0 0 0.15 0.15 {}
T {0.84 um, no fight} 265 238 0 0 0.15 0.15 {}
T {minimum, no fight} 385 238 0 0 0.15 0.15 {}
T {0.84 um, no fight} 745 238 0 0 0.15 0.15 {}
T {minimum, no fight} 865 238 0 0 0.15 0.15 {}
T {LO buffers on stages 1 and 3} -20 360 0 0 0.3 0.3 {}
T {Stages 2 and 4 need no dummy buffer. Q lags I by 180 degrees times (td2 + td3) over the four
delays, which is 90 degrees while stage 3 loads like stage 1 and stage 4 like stage 2.} -20 530 0 0 0.2 0.2 {}
C {whelo_core_buffer.sym} 0 460 0 0 {name=xbufferip}
C {lab_pin.sym} -40 460 0 0 {name=l99 lab=stage1_p}
C {lab_pin.sym} 40 460 2 0 {name=l100 lab=LOIP}
C {lab_pin.sym} 0 420 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 0 500 0 0 {name=l102 lab=VSS}
C {whelo_core_buffer.sym} 160 460 0 0 {name=xbufferin}
C {lab_pin.sym} 120 460 0 0 {name=l103 lab=stage1_n}
C {lab_pin.sym} 200 460 2 0 {name=l104 lab=LOIN}
C {lab_pin.sym} 160 420 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 160 500 0 0 {name=l106 lab=VSS}
C {whelo_core_buffer.sym} 320 460 0 0 {name=xbufferqp}
C {lab_pin.sym} 280 460 0 0 {name=l107 lab=stage3_p}
C {lab_pin.sym} 360 460 2 0 {name=l108 lab=LOQP}
C {lab_pin.sym} 320 420 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 320 500 0 0 {name=l110 lab=VSS}
C {whelo_core_buffer.sym} 480 460 0 0 {name=xbufferqn}
C {lab_pin.sym} 440 460 0 0 {name=l111 lab=stage3_n}
C {lab_pin.sym} 520 460 2 0 {name=l112 lab=LOQN}
C {lab_pin.sym} 480 420 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l114 lab=VSS}
