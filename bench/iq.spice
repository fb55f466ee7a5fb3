* iq: untrimmed I/Q phase of the whole macro near 1.00 GHz

.include cells/whelo.spice
.include bench/fixtures.spice

* code 34 gives about 1.00 GHz at tt (lo); PD falls at 10 ns and the post script reads the lag from 80 to 110 ns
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
