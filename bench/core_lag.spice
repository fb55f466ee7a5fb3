* core_lag: I/Q lag of the drawn core alone near its 1.00 GHz current at typical, LO loads on every phase
.include bench/fixtures.spice

.param itail=52u
vdd VDD 0 {vdd}
vbench vbench 0 {vdd}
vpdin pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xpd pdin PD vbench 0 whelo_drv

* kit PMOS mirror from an ideal reference, sourcing ITAIL into the core's diode
xdiode gate gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=1.74 pd=11.16 ps=13.39
iref gate 0 {itail}
xmirror ITAIL gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=1.45 as=1.74 pd=11.16 ps=13.39

xdut ITAIL PD LOIP LOIN LOQP LOQN VDD 0 whelo_core
xloadip LOIP 0 whelo_lo_load
xloadin LOIN 0 whelo_lo_load
xloadqp LOQP 0 whelo_lo_load
xloadqn LOQN 0 whelo_lo_load

.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 20p 150n 0 20p
set wr_singlescale
set wr_vecnames
wrdata core_lag.dat v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
