# WHELO datasheet

WHELO is a quadrature local oscillator hard macro for SKY130 that is powered down between packets and is back
at its calibrated 1.00 GHz within 150 ns of power-down release. A four-stage current-starved ring oscillator
gives the I and Q outputs, and a 7-bit current DAC sets its tail current and therefore its frequency. There is
no PLL. Instead, the calibration logic `whelo_cal` counts the LO divided by 16 against a 32 MHz clock and sets
the DAC code by successive approximation, and the code is then held while the macro sleeps and wakes.

## Block diagram

```
IREF 20 uA ─► whelo_bias ─ vbp ─► whelo_dac ─ itail ─► whelo_core ─┬─► LOIP LOIN LOQP LOQN   (4 x 50 fF)
PD ───────────┴────────────────────┴──────────────────────┴─────────┤
                                                                    └─► whelo_div16 ─► DIV ──┐
CODE[6:0] ◄──────────────────────────────────────────── whelo_cal (sky130hd) ◄───────────────┘
                                                          ▲     ▲ CLK32, START, RST_N, PD, TARGET[9:0]
                                                          └─ BUSY, DONE, RANGE_ERROR, ABORTED
```

The bias cell turns the 20 uA reference into the DAC's gate line. The DAC sources 31.25 uA plus 0.5 uA per
code step into the core, whose mirrors starve every inverter of the ring. Stages 1 and 3 are 90 degrees
apart and drive the I and Q buffers. A TSPC divide-by-16 on LOIP clocks the counter of `whelo_cal`. A
start-up guard in the core holds the ring in its power-down state until its head line is up, and forces it
again whenever a stage's outputs sit at one level for a few periods.

## Pins

### Analog macro (`whelo`)

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the whole macro |
| IREF | input | 20 uA sunk into the macro from a PMOS reference mirror. The pin sits one PMOS VSG above VSS (1.00 to 1.10 V over the corners), and the reference must hold its current there. In power-down that PMOS opens, so the pin floats up to the reference's compliance and draws nothing. Its charge is dumped into the bias at release, so the wake-up follows the capacitance on the pin. The wake-up figures are for 1 pF. With none the wake-up misses the 80 ns stretch goal, and with 10 pF it fails the 150 ns limit. |
| PD | input | high powers down every branch and forces every internal node to a rail |
| CODE[6:0] | input | DAC code, CODE[6] is the MSB, frequency rises with code |
| LOIP, LOIN, LOQP, LOQN | output | rail-to-rail LO for 50 fF each, Q lags I by 90 degrees |
| DIV | output | LOIP divided by 16, rail-to-rail, for one sky130hd flip-flop clock pin |

### Calibration logic (`whelo_cal`)

| Pin | Direction | Description |
|---|---|---|
| clk32 | input | 32.000 MHz reference |
| rst_n | input | asynchronous reset, active low, released on clk32 |
| start | input | a run begins on a rising edge |
| pd | input | the macro's PD, synchronised inside |
| div | input | DIV of the macro, the clock of the counter |
| target[9:0] | input | DIV cycles wanted in a window of 128 clk32 cycles, 250 for 1.00 GHz |
| code[6:0] | output | to CODE[6:0] of the macro, 64 after reset |
| busy | output | high while a run is in progress |
| done | output | the run finished and code holds its result |
| range_error | output | with done, code 0 counted above target or code 127 below it |
| aborted | output | the run was ended by PD or a stopped LO, or refused while PD was high, and code is the one it had before |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current into IREF | | 20 | | uA |
| Capacitance on IREF (reference output, line and pin) | | 1 | | pF |
| Load on each LO output | | 50 | | fF |
| CLK32 frequency | | 32.000 | | MHz |

The three corners below are tt (typical, 1.8 V, 27 C), ss_cold (slow devices, 1.62 V, 0 C) and ff_hot
(fast devices, 1.98 V, 70 C). A corner moves the transistors, the supply and the temperature, and picks the
kit's high or low models for its resistors and capacitors, but the core's extracted wiring is the same netlist
at every corner. Only the `wiring` bench scales the extracted capacitors, to the kit's maximum wiring at
ss_cold and to its minimum at ff_hot.

## Electrical characteristics

The figures below come from `signoff run signoff/whelo.toml`, run by `.ci/run` on a clean clone of commit
5e56d81. Typ is the tt corner, and min and max are taken over the three corners. The source column says what
was simulated. "Extracted" is the whole macro with the core extracted from its layout (capacitance only) and
the bias, DAC and divider as schematics with the top level's wire estimates. "Model" is the Verilog-A model
with the parameters that its own block runs measured at that corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| LO frequency after the code search | code found by the bench's own search (73, 34 and 24) | 1000.0 | 1002.6 | 1002.6 | MHz | extracted |
| Frequency at code 0 | | 641.0 | 731.4 | 759.0 | MHz | extracted |
| Frequency at code 127 | | 1109.0 | 1418.0 | 1641.6 | MHz | extracted |
| Largest step between adjacent codes | all 127 steps, each read 22 ns after the code changes | 7.1 | 9.1 | 11.1 | MHz | extracted |
| Wake-up time | PD release to within 1% of the settled frequency, 1 pF on IREF | 40.9 | 40.9 | 46.7 | ns | extracted |
| I-to-Q lag | nominal devices, 1.00 GHz code | 89.88 | 89.89 | 89.92 | deg | extracted |
| I/Q phase error | tt, code 34, 20 mismatch seeds, mean minus and plus 3 sigma (typ is the mean) | -2.17 | 0.13 | 2.43 | deg | extracted |
| I/Q phase error | ss_cold, code 73, 100 mismatch seeds, the same | -3.18 | -0.04 | 3.10 | deg | extracted |
| I/Q phase error | ff_hot, code 24, 20 mismatch seeds, the same | -1.49 | 0.07 | 1.62 | deg | extracted |
| LOIP duty cycle | time above VDD/2, 1.00 GHz code | 57.9 | 57.9 | 57.9 | % | extracted |
| DIV ratio | at the 1.00 GHz code and at code 127 | 16 | 16 | 16 | | extracted |
| Active power | 1.00 GHz, bench reference branch included | 2.77 | 3.56 | 4.67 | mW | extracted |
| Power-down current | ff_hot only | | | 0.117 | uA | extracted |
| Supply pushing | tt only, code 32 | | 22.1 | | MHz per 100 mV | extracted |
| Model against transistors | largest difference over the 128 codes | 0.07 | 0.13 | 0.35 | % | model and extracted |
| Residual after calibration | TARGET 250 | 0.36 | 0.99 | 0.99 | MHz | model |

The specification limits active power at tt only (4 mW). The project's own budget of 3.4 mW, 15% below it,
is missed at 3.56 mW and listed in `signoff/pending`. At ff_hot, 1.98 V and 70 C the macro draws 4.67 mW.
Supply pushing misses its 20 MHz per 100 mV stretch goal, because the ring's frequency at a fixed current
rises with VDD. The code should therefore be recalibrated after a large change of supply.

The LO duty cycle is above 50% at every corner. LOIP and LOIN are both above VDD/2 for about 8% of a period
around each crossing, which a passive mixer with complementary switches will see as overlap.

### Margin on a slow die

The rows below look past the nominal die (same run as above). The wiring spread comes from the `wiring` bench,
which scales every extracted capacitor of the core by 1.212, the kit's largest ratio of maximum to nominal
wiring capacitance, or by 0.834, its smallest ratio of minimum to nominal. With the minimum wiring code 0
runs at 814.6 MHz at ff_hot, above the project's 0.80 GHz budget for code 0, while the largest step stays
within the specification's 15 MHz.

| Parameter | Conditions | Min | Mean | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency at code 127 | ss_cold, 20 mismatch seeds | 1095.0 | 1113.7 | 1127.7 | MHz | extracted |
| Frequency at code 127 | ss_cold, the kit's maximum wiring | | 1028.9 | | MHz | extracted |
| Frequency at code 0 | ff_hot, the kit's minimum wiring (`make wiring` of commit 0ff7315, `runs/wiring.txt`) | | 814.6 | | MHz | extracted |
| Step from code 0 to 1 | the same, the largest step of ff_hot | | 11.7 | | MHz | extracted |
| Frequency at code 127 | slow process, 1.98 V, 0 C | | 1427.4 | | MHz | extracted |
| Frequency at code 0 | fast process, 1.62 V, 70 C | | 788.2 | | MHz | extracted |
| I/Q phase error | ss_cold, code 127, 20 mismatch seeds, mean minus and plus 3 sigma | -3.62 | 0.28 | 4.18 | deg | extracted |
| LO frequency spread, sigma over mean | tt, code 34, 20 mismatch seeds | | 2.44 | | % | extracted |
| ITAIL spread, sigma over mean | tt, code 0, 20 mismatch seeds | | 1.89 | | % | schematic |
| Guard filter peak while running | ff_hot, code 0's current, 20 mismatch seeds | 0.005 | 0.008 | 0.018 | VDD | extracted |

The I/Q error stays within the specification's 5 degrees at code 127 on a slow die (-3.62 to 4.18 degrees)
and at each corner's 1.00 GHz code (table above), where 100 samples at ss_cold read -3.18 to 3.10 degrees. The
error is the lag of the fundamental, with the rising and falling crossings of each differential output
averaged. Taken on one kind of crossing alone, the same 100 samples at ss_cold spread to -5.14 to 5.31
degrees (rising) and -5.51 to 5.18 degrees (falling), because each output's duty-cycle error moves its two
crossings in opposite directions; a load that switches on one edge only would see that wider spread.

### Calibration logic

| Figure | Value |
|---|---|
| Cells on sky130hd, tap cells not counted | 688, 95 of them flip-flops |
| Cell area | 6742.7 um2 |
| Worst setup slack, slow and fast corners, 5% derate | 1.025 ns |
| Worst hold slack, same corners | 0.195 ns |
| Routing and DRC violations | 0 |
| Self-checking testbench failures, unknown outputs after reset | 0, 0 |

The flow constrains CLK32 at 31.25 ns and DIV at 8.0 ns, about 18% faster than DIV at code 127 at ff_hot (1641.6 MHz over 16, run of the table above).

## Calibration

A run is started by a rising edge on `start` while PD is low. The logic sets CODE[6] first, waits 5 CLK32
cycles (156 ns) for the ring to settle, and counts rising DIV edges for exactly 128 CLK32 cycles (4.000 us).
One count is 4 MHz of LO frequency. The bit is kept when the count is at most `target`, and the search goes
on with the next bit. After seven windows the last code kept and the code above it have both been counted,
and the one whose count lies nearer `target` is kept. When every bit was dropped, an eighth window counts
code 0. Each window costs 137 CLK32 cycles, so a run lasts about 30 us (34 us with the eighth window).

| Event | Time |
|---|---|
| start sampled, busy rises | first CLK32 edge with start high |
| CODE[6] set | same edge |
| window opens | 5 CLK32 cycles after each code change |
| window closes | 128 CLK32 cycles later |
| count read, next code set | 3 to 4 CLK32 cycles later |
| done rises, busy falls | after the seventh (or eighth) window |

`range_error` rises with `done` when code 0 counts above `target` or code 127 below it, and the code is then
0 or 127. PD during a run ends it at once, restores the code that was there before the run and raises
`aborted`. So does a stopped LO, which is seen as a window whose start or end is never acknowledged from the
DIV side, or as a count under 64. The counter is cleared before every window, so a stopped LO can never
re-read an old count. The integrator should recalibrate after a change of supply or temperature, because the
code is not tracked between runs.

The `cal` bench runs `whelo_cal` in Verilator through ngspice's `d_cosim` around the Verilog-A model at each
corner, with CLK32 at 32.000 MHz through a sky130hd buffer and DIV into one sky130hd flip-flop's clock pin.

| Corner | Final code | Model frequency (MHz) | Residual (MHz) |
|---|---|---|---|
| tt | 34 | 1000.99 | 0.99 |
| ss_cold | 74 | 1000.36 | 0.36 |
| ff_hot | 24 | 999.42 | 0.58 |

Each residual is within half a code step plus one count (4 MHz), as the search intends (same run as the table
above). The final code at ss_cold differs by one from the 73 that the `lo` bench finds on transistors, and
those at tt (34) and ff_hot (24) agree. The model has no divider load, and one count of 4 MHz spans more than
one code step at ss_cold.

## Wake-up

At PD release the bias, the DAC's gate line, the core's tail and head lines and the ring all start together.
The guard holds the ring in its forced state until the head line is up, and the ring then starts in its
fundamental mode, first fast and then settling as its head line settles.

![Wake-up at ss_cold](wake_ss_cold.png)

The diagram is the `lo` bench's wake-up run at ss_cold on the extracted core of commit c20476a, at code 73
from its own search, with 1 pF on IREF (`make datasheet-plots`, recorded in `runs/datasheet_plots.md`). PD
falls at 20.5 ns. LOIN falls about 3 ns later and rises again near 50 ns, LOIP pulses once near 30 ns, and
the ring runs from about 62 ns; its frequency is within 1% of the settled 1000.0 MHz 42.8 ns after the
release. The present core wakes in 40.9 to 46.7 ns over the corners with 1 pF on IREF (table above). The
model's wake-up is a first-order rise of the DAC
current with the bias and DAC's own time constant, so it starts low and has no start-up delay, and it is meant
for the calibration and not for wake-up figures.

## Frequency against code

![Frequency against code](frequency_code.png)

The curves are the `dco` bench's transistor sweep at each corner with the model dashed over them, from the
same plot run of commit c20476a. The sweep reads each code 22 ns after it changes and gives 641.0 to 1109.0
MHz at ss_cold, 731.4 to 1418.0 MHz at tt and 759.0 to 1641.6 MHz at ff_hot, as in the run of the table
above, so 1.00 GHz lies inside the range at every corner. Code 127 meets the 1.10 GHz budget at every corner,
at ss_cold by only 0.8%.

## I/Q phase under mismatch

![I/Q phase error](iq_histogram.png)

The histogram is the `iq` bench of the same plot run, at tt and code 32 (mean 0.13 degree, sigma 0.76
degree). The bench now holds code 34, tt's 1.00 GHz code, where the same 20 seeds give a mean of 0.13 degree
and a sigma of 0.77 degree, so the mean plus and minus 3 sigma lies between -2.17 and 2.43 degrees against the
specification's 5 degrees. The same run spreads the untrimmed frequency at code 34 by 2.44% (sigma over
mean), which the calibration absorbs at tt. On a slow die the spread matters at the top of the range: at
ss_cold every one of 20 seeds still reaches 1.00 GHz at code 127 (lowest 1095.0 MHz, mean less 3 sigma 1084.0
MHz), and so does the nominal die with the kit's maximum wiring (1028.9 MHz), so the calibration finds
1.00 GHz on those dies too.

## Layout

The core (ring, latches, tails and heads, start-up guard and LO buffers) is drawn in Magic and covers
11524 um2 (`signoff run signoff/whelo_core.toml` in the same `.ci/run`). The bias, the DAC and the divider are schematics, and their figures here include the top level's
wire estimates between the blocks. The core's schematic carries no wire capacitance, so it runs far faster
than the drawn core and 1.00 GHz lies outside its code range. The LO figures are those of the extracted core,
and a simulation of the macro needs the core's extracted netlist.

![Core layout](whelo_core_layout.png)
