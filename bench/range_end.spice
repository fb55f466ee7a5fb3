* range_end: whole macro at one end of the code range after PD release

.include cells/whelo.spice
.include bench/fixtures.spice

* The ring wakes within 45 ns of the release and runs about 17% fast while its head line
* settles, so the window from 80 ns reads the settled frequency.
.param code=127
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 20p 110n 0 20p
set wr_singlescale
set wr_vecnames
wrdata range_end.dat v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
