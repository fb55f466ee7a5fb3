* startup_ramp_fast: 100 ps supply ramp with PD low, from all nodes at 0 V

.include cells/whelo.spice
.include bench/fixtures.spice

* every node starts at 0 V, so every stage starts with equal outputs
.param code=64
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vbench 0 pwl(0 0 100p {vdd})
vpd pdin 0 0
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 20p 250n 0 30p uic
set wr_singlescale
set wr_vecnames
wrdata fast.dat v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
