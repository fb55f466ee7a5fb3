v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -700 0 0 {name=p1 lab=IREF}
C {ipin.sym} -1400 -660 0 0 {name=p2 lab=PD}
C {opin.sym} -1400 -620 0 0 {name=p3 lab=VBP}
C {iopin.sym} -1400 -580 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1400 -540 0 0 {name=p5 lab=VSS}
T {Reference input} -1000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -300 0 0 {name=Mpass_p W=40 L=0.25 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -330 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -1020 -300 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} -980 -270 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {common gate, holds the pin one VSG above VSS and its 1 pF off nbias, open in PD} -910 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 50 0 0 {name=Mdiode_n W=12 L=3.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 20 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1020 50 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -980 80 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 50 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20 uA in 1.5 x 3.5 um fingers of 2.5 uA, strong inversion for matching} -910 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=Mclamp_n W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 170 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -1020 200 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} -980 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {holds nbias at VSS in PD against pass leakage} -910 175 0 0 0.2 0.2 {}
T {Reference loop: Mref carries the sink's 10 uA} -100 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -650 0 0 {name=Mref W=12 L=4.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -680 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -650 0 0 {name=l26 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} -80 -620 0 1 {name=l27 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} -80 -650 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {8 fingers of 1.25 uA at the DAC unit's VSG, short for loop speed} -10 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=Mref_switch W=12 L=0.25 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l29 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} -120 -500 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} -80 -470 0 1 {name=l31 sig_type=std_logic lab=ref_out}
C {lab_pin.sym} -80 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {copy of a bit switch, open in PD} -10 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -350 0 0 {name=Mcascode_ref W=15 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -380 0 1 {name=l33 sig_type=std_logic lab=ref_out}
C {lab_pin.sym} -120 -350 0 0 {name=l34 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} -80 -320 0 1 {name=l35 sig_type=std_logic lab=ref_cascode}
C {lab_pin.sym} -80 -350 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {density of Mstack_top, so the sink's drain sits at nbias, low Vt so Maux keeps headroom} -10 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=Msink_ref W=6 L=3.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l37 sig_type=std_logic lab=ref_cascode}
C {lab_pin.sym} -120 -200 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 -170 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {4 fingers, 10 uA} -10 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -30 0 0 {name=Ccomp model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -60 0 1 {name=l41 sig_type=std_logic lab=ref_out}
C {lab_pin.sym} -100 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {about 90 fF, for 50 degrees of phase margin} -10 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=Mfloor W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 150 0 0 {name=l44 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} -80 180 0 1 {name=l45 sig_type=std_logic lab=ref_out}
C {lab_pin.sym} -80 150 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {lifts ref_out to about 0.65 V at wake, off once settled} -10 125 0 0 0.2 0.2 {}
T {Cascode bias: nbias plus one VGS} 800 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -650 0 0 {name=Maux W=3 L=4.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -680 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -650 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -620 0 1 {name=l49 sig_type=std_logic lab=aux_drain}
C {lab_pin.sym} 820 -650 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {2 fingers, about 2.5 uA} 890 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -650 0 0 {name=Mstart W=1.5 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -680 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 -650 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -620 0 1 {name=l53 sig_type=std_logic lab=aux_drain}
C {lab_pin.sym} 1270 -650 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {always on, about 1 uA, starts the stack when VBP comes up high} 1340 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=Maux_switch W=3 L=0.25 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l55 sig_type=std_logic lab=aux_drain}
C {lab_pin.sym} 780 -500 0 0 {name=l56 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 -470 0 1 {name=l57 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 820 -500 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {opens the stack in PD} 890 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -350 0 0 {name=Mstack_top W=3.75 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -380 0 1 {name=l59 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 780 -350 0 0 {name=l60 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 820 -320 0 1 {name=l61 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 820 -350 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {one finger, density of Mcascode_ref} 890 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=Mstack_bottom W=1.5 L=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l63 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 780 -200 0 0 {name=l64 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 820 -170 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {one finger, density of Mdiode_n} 890 -225 0 0 0.2 0.2 {}
T {Followers: VBP copies vbp_ref} 1700 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -650 0 0 {name=Mfollow_ref W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -680 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -650 0 0 {name=l68 sig_type=std_logic lab=ref_out}
C {lab_pin.sym} 1720 -620 0 1 {name=l69 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 1720 -650 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {replica follower, density of Mfollow} 1790 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=Msink_follow_ref W=5 L=1.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l71 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 1680 -500 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1720 -470 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -500 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {2 short fingers, about 18 uA, since only the ratio to Msink_follow matters} 1790 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=Mfollow W=40 L=0.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -300 0 0 {name=l76 sig_type=std_logic lab=ref_out}
C {lab_pin.sym} 1720 -270 0 1 {name=l77 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 -300 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {drives the 11 pF DAC gate line, 5 x Mfollow_ref} 1790 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=Msink_follow W=25 L=1.4 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l79 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 -150 0 0 {name=l80 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1720 -120 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -150 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {10 fingers, about 90 uA} 1790 -175 0 0 0.2 0.2 {}
T {PD clamps} 2600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -650 0 0 {name=Mclamp_out W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -680 0 1 {name=l83 sig_type=std_logic lab=ref_out}
C {lab_pin.sym} 2580 -650 0 0 {name=l84 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2620 -620 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -650 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {holds ref_out at VSS in PD} 2690 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -500 0 0 {name=Mclamp_ref W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 1 {name=l87 sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 2580 -500 0 0 {name=l88 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2620 -470 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -500 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {holds vbp_ref at VSS in PD} 2690 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -350 0 0 {name=Mclamp_vbp W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -380 0 1 {name=l91 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2580 -350 0 0 {name=l92 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2620 -320 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -350 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {holds VBP at VSS in PD} 2690 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=Mclamp_cascode W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l95 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 2580 -200 0 0 {name=l96 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2620 -170 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -200 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {holds cascode_bias at VSS in PD} 2690 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -50 0 0 {name=Mclamp_stack W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -80 0 1 {name=l99 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 2580 -50 0 0 {name=l100 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2620 -20 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -50 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {holds stack_mid at VSS in PD} 2690 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=Mclamp_ref_cascode W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l103 sig_type=std_logic lab=ref_cascode}
C {lab_pin.sym} 2580 100 0 0 {name=l104 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2620 130 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 100 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {holds ref_cascode at VSS in PD} 2690 75 0 0 0.2 0.2 {}
C {capa.sym} 3400 -650 0 0 {name=Cw_vbp
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3400 -680 0 1 {name=l107 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3400 -620 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {est. wire} 3430 -660 0 0 0.2 0.2 {}
C {capa.sym} 3400 -450 0 0 {name=Cw_nbias
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3400 -480 0 1 {name=l109 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3400 -420 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {est. wire} 3430 -460 0 0 0.2 0.2 {}
