* startup: supply ramp with PD held low

.include cells/whelo.spice
.include bench/fixtures.spice

.param code=64 ramp=200n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})
vpd pdin 0 0
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 20p 400n 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
