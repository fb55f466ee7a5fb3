* pd: supply current in power-down after a spell of running

.include cells/whelo.spice
.include bench/fixtures.spice

.param code=127
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* runs from 10 ns to 100 ns, then down for more than 1 us
vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 100n 0 100.1n {vdd})
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save i(vdd) v(loip)
tran 5p 1300n 0 20p
meas tran idd_avg avg i(vdd) from=1150n to=1300n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
