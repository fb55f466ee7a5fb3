* push: frequency at a fixed code, 100 mV above and below the corner's supply

.include cells/whelo.spice
.include bench/fixtures.spice

.param code=32 delta=0.1
vdd vdd 0 {vdd + delta}
vbench vbench 0 {vdd + delta}
vpd pdin 0 pwl(0 {vdd + delta} 10n {vdd + delta} 10.1n 0)
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save v(loip) v(loin)
tran 20p 130n 0 20p
set wr_singlescale
set wr_vecnames
wrdata high.dat v(loip) v(loin)
alterparam delta=-0.1
reset
tran 20p 130n 0 20p
wrdata low.dat v(loip) v(loin)
.endc
.end
