* iq: untrimmed I/Q phase of the whole macro near 1.00 GHz

.include cells/whelo.spice
.include bench/fixtures.spice

* code 34 gives about 1.00 GHz at tt (lo), and the lag has settled to 0.002 degree 40 ns after release
.param code=34
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 20p 110n 0 20p
set wr_singlescale
set wr_vecnames
wrdata iq.dat v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
