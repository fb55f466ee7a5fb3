v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=CK}
C {lab_pin.sym} -600 -500 0 0 {name=l1 sig_type=std_logic lab=CK}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=DUM1}
C {lab_pin.sym} -600 -460 0 0 {name=l2 sig_type=std_logic lab=DUM1}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=DUM2}
C {lab_pin.sym} -600 -420 0 0 {name=l3 sig_type=std_logic lab=DUM2}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=DUM3}
C {lab_pin.sym} -600 -380 0 0 {name=l4 sig_type=std_logic lab=DUM3}
C {ipin.sym} -600 -340 0 0 {name=p5 lab=PD}
C {lab_pin.sym} -600 -340 0 0 {name=l5 sig_type=std_logic lab=PD}
C {opin.sym} -600 -300 0 0 {name=p6 lab=DIV}
C {lab_pin.sym} -600 -300 0 1 {name=l6 sig_type=std_logic lab=DIV}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} -600 -260 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} -600 -220 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {PD complement} -600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 0 0 0 {name=MPPD W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 30 0 1 {name=l10 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -420 0 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} -380 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {HVT, off in PD} -310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MNPD W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l13 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -380 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 100 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} -380 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum, PD is static} -310 90 0 0 0.2 0.2 {}
T {Clock input and equal dummies on the other LO lines} -100 -520 0 0 0.2 0.2 {}
C {whelo_div16_input.sym} 0 -400 0 0 {name=xinput}
C {lab_pin.sym} -80 -420 0 0 {name=l17 sig_type=std_logic lab=CK}
C {lab_pin.sym} -80 -380 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 -400 0 1 {name=l19 sig_type=std_logic lab=clock}
C {lab_pin.sym} 0 -470 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -330 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {whelo_div16_input.sym} 0 -200 0 0 {name=xdummy1}
C {lab_pin.sym} -80 -220 0 0 {name=l22 sig_type=std_logic lab=DUM1}
C {lab_pin.sym} -80 -180 0 0 {name=l23 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 -200 0 1 {name=l24 sig_type=std_logic lab=dummy1}
C {lab_pin.sym} 0 -270 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -130 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {whelo_div16_input.sym} 0 0 0 0 {name=xdummy2}
C {lab_pin.sym} -80 -20 0 0 {name=l27 sig_type=std_logic lab=DUM2}
C {lab_pin.sym} -80 20 0 0 {name=l28 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 0 0 1 {name=l29 sig_type=std_logic lab=dummy2}
C {lab_pin.sym} 0 -70 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {whelo_div16_input.sym} 0 200 0 0 {name=xdummy3}
C {lab_pin.sym} -80 180 0 0 {name=l32 sig_type=std_logic lab=DUM3}
C {lab_pin.sym} -80 220 0 0 {name=l33 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 200 0 1 {name=l34 sig_type=std_logic lab=dummy3}
C {lab_pin.sym} 0 130 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 270 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {A dummy output drives nothing. The inverter isolates the LO line
from what follows, so each dummy loads its line exactly as CK is loaded.} 150 200 0 0 0.2 0.2 {}
C {capa.sym} 150 -340 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 -370 0 0 {name=l37 sig_type=std_logic lab=clock}
C {lab_pin.sym} 150 -310 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {est. wire} 190 -345 0 0 0.2 0.2 {}
T {Four stages, each toggling on the rising edge of the one before} 400 -520 0 0 0.2 0.2 {}
C {whelo_div16_tspc.sym} 500 -400 0 0 {name=xstage1}
C {lab_pin.sym} 420 -420 0 0 {name=l39 sig_type=std_logic lab=clock}
C {lab_pin.sym} 420 -380 0 0 {name=l40 sig_type=std_logic lab=PD}
C {lab_pin.sym} 580 -400 0 1 {name=l41 sig_type=std_logic lab=q1}
C {lab_pin.sym} 500 -470 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {capa.sym} 650 -260 0 0 {name=Cw3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 650 -290 0 0 {name=l44 sig_type=std_logic lab=q1}
C {lab_pin.sym} 650 -230 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {est. wire} 690 -265 0 0 0.2 0.2 {}
C {whelo_div16_tspc.sym} 800 -400 0 0 {name=xstage2}
C {lab_pin.sym} 720 -420 0 0 {name=l46 sig_type=std_logic lab=q1}
C {lab_pin.sym} 720 -380 0 0 {name=l47 sig_type=std_logic lab=PD}
C {lab_pin.sym} 880 -400 0 1 {name=l48 sig_type=std_logic lab=q2}
C {lab_pin.sym} 800 -470 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -330 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 950 -260 0 0 {name=Cw4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 950 -290 0 0 {name=l51 sig_type=std_logic lab=q2}
C {lab_pin.sym} 950 -230 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {est. wire} 990 -265 0 0 0.2 0.2 {}
C {whelo_div16_tspc.sym} 1100 -400 0 0 {name=xstage3}
C {lab_pin.sym} 1020 -420 0 0 {name=l53 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1020 -380 0 0 {name=l54 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1180 -400 0 1 {name=l55 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1100 -470 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -330 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {capa.sym} 1250 -260 0 0 {name=Cw5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 -290 0 0 {name=l58 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1250 -230 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {est. wire} 1290 -265 0 0 0.2 0.2 {}
C {whelo_div16_tspc.sym} 1400 -400 0 0 {name=xstage4}
C {lab_pin.sym} 1320 -420 0 0 {name=l60 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1320 -380 0 0 {name=l61 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 -400 0 1 {name=l62 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1400 -470 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -330 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Output buffer} 500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPOUT1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l66 sig_type=std_logic lab=div_b}
C {lab_pin.sym} 480 0 0 0 {name=l67 sig_type=std_logic lab=q4}
C {lab_pin.sym} 520 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {minimum inverter, keeps q4 lightly loaded} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNOUT1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l69 sig_type=std_logic lab=div_b}
C {lab_pin.sym} 520 130 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l71 sig_type=std_logic lab=q4}
C {lab_pin.sym} 520 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 590 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=MPOUT2 W=1.26 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l74 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1080 0 0 0 {name=l75 sig_type=std_logic lab=div_b}
C {lab_pin.sym} 1120 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {drives one flip-flop clock pin and its wire.
HVT, off in PD} 1190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNOUT2 W=0.64 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l77 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1120 130 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 100 0 0 {name=l79 sig_type=std_logic lab=div_b}
C {lab_pin.sym} 1120 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {about half the PMOS, for even DIV edges} 1190 90 0 0 0.2 0.2 {}
C {capa.sym} 1700 50 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 20 0 0 {name=l81 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1700 80 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {est. wire} 1740 45 0 0 0.2 0.2 {}
