* guard_quiet: start-up guard's filter on a running ring, drawn core alone at code 0's current

.include bench/fixtures.spice

* At ff_hot the filter peaked at 0.013 VDD at code 0's 32.5 uA against 0.003 VDD at code 127's
* 96 uA (nominal devices), so the samples run at the bottom of the range.
.param itail=31.25u
vdd VDD 0 {vdd}
vbench vbench 0 {vdd}
vpdin pdin 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xpd pdin PD vbench 0 whelo_drv

xdiode gate gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=1.74 pd=11.16 ps=13.39
iref gate 0 {itail}
xmirror ITAIL gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=1.74 pd=11.16 ps=13.39

xdut ITAIL PD LOIP LOIN LOQP LOQN VDD 0 whelo_core
xloadip LOIP 0 whelo_lo_load
xloadin LOIN 0 whelo_lo_load
xloadqp LOQP 0 whelo_lo_load
xloadqn LOQN 0 whelo_lo_load
cdivip LOIP 0 3f
cdivin LOIN 0 3f
cdivqp LOQP 0 3f
cdivqn LOQN 0 3f

.control
save v(vdd) v(loip) v(loin) v(loqp) v(loqn) v(xdut.common1)
tran 20p 80n 0 20p
set wr_singlescale
set wr_vecnames
wrdata guard_quiet.dat v(vdd) v(loip) v(loin) v(loqp) v(loqn) v(xdut.common1)
.endc
.end
