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
| IREF | input | 20 uA sunk into the macro from a PMOS reference mirror. The pin sits one PMOS VSG above VSS (1.00 to 1.10 V over the corners), and the reference must hold its current there. In power-down that PMOS opens, so the pin floats up to the reference's compliance and draws nothing. |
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
| Load on each LO output | | 50 | | fF |
| CLK32 frequency | | 32.000 | | MHz |

The three corners below are tt (typical, 1.8 V, 27 C), ss_cold (slow devices, 1.62 V, 0 C) and ff_hot
(fast devices, 1.98 V, 70 C). A corner moves the transistors, the supply and the temperature, and picks the
kit's high or low models for its resistors and capacitors, but the core's extracted wiring is the same netlist
at every corner. Only the `wiring` bench scales the extracted capacitors, to the kit's maximum wiring at
ss_cold and to its minimum at ff_hot.

## Electrical characteristics

The figures below come from `signoff run signoff/whelo.toml`, run by `.ci/run` on a clean clone of commit
6aaf2de. Typ is the tt corner, and min and max are taken over the three corners. The source column says what
was simulated. "Extracted" is the whole macro with the core extracted from its layout (capacitance only) and
the bias, DAC and divider as schematics with the top level's wire estimates. "Model" is the Verilog-A model
with the parameters that its own block runs measured at that corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| LO frequency after the code search | code found by the bench's own search (70, 32 and 22) | 995.8 | 1000.5 | 1000.5 | MHz | extracted |
| Frequency at code 0 | | 647.9 | 740.6 | 769.7 | MHz | extracted |
| Frequency at code 127 | | 1118.8 | 1431.6 | 1658.4 | MHz | extracted |
| Largest step between adjacent codes | all 127 steps, each read 22 ns after the code changes | 7.3 | 9.1 | 11.2 | MHz | extracted |
| Wake-up time | PD release to within 1% of the settled frequency | 41.2 | 41.2 | 47.2 | ns | extracted |
| I-to-Q lag | nominal devices, 1.00 GHz code | 89.88 | 89.89 | 89.90 | deg | extracted |
| I/Q phase error | tt, 20 mismatch seeds, mean minus and plus 3 sigma | -2.63 | 0.24 | 3.12 | deg | extracted |
| LOIP duty cycle | time above VDD/2, 1.00 GHz code | 58.4 | 58.4 | 60.8 | % | extracted |
| DIV ratio | at the 1.00 GHz code and at code 127 | 16 | 16 | 16 | | extracted |
| Active power | 1.00 GHz, bench reference branch included | 2.74 | 3.53 | 4.60 | mW | extracted |
| Power-down current | ff_hot only | | | 0.025 | uA | extracted |
| Supply pushing | tt only, code 32 | | 22.6 | | MHz per 100 mV | extracted |
| Model against transistors | largest difference over the 128 codes | 0.09 | 0.17 | 0.27 | % | model and extracted |
| Residual after calibration | TARGET 250 | 0.72 | 1.08 | 3.51 | MHz | model |

The specification limits active power at tt only (4 mW). The project's own budget of 3.4 mW, 15% below it,
is missed at 3.53 mW and listed in `signoff/pending`. At ff_hot, 1.98 V and 70 C the macro draws 4.60 mW.
Supply pushing misses its 20 MHz per 100 mV stretch goal, because the ring's frequency at a fixed current
rises with VDD. The code should therefore be recalibrated after a large change of supply.

The LO duty cycle is above 50% at every corner. LOIP and LOIN are both above VDD/2 for about 8 to 11% of a
period around each crossing, which a passive mixer with complementary switches will see as overlap.

### Margin on a slow die

The rows below look past the nominal die (same run as above). The wiring spread comes from the `wiring` bench,
which scales every extracted capacitor of the core by 1.212, the kit's largest ratio of maximum to nominal
wiring capacitance, or by 0.834, its smallest ratio of minimum to nominal. With the minimum wiring code 0
runs at 826.4 MHz at ff_hot, above the project's 0.80 GHz budget for code 0, while the largest step stays
within the specification's 15 MHz.

| Parameter | Conditions | Min | Mean | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency at code 127 | ss_cold, 20 mismatch seeds | 1096.7 | 1121.8 | 1136.7 | MHz | extracted |
| Frequency at code 127 | ss_cold, the kit's maximum wiring | | 1037.5 | | MHz | extracted |
| Frequency at code 0 | ff_hot, the kit's minimum wiring (`make wiring`, `runs/wiring.txt`) | | 826.4 | | MHz | extracted |
| Step from code 6 to 7 | the same, the largest step of ff_hot | | 11.4 | | MHz | extracted |
| Frequency at code 127 | slow process, 1.98 V, 0 C | | 1440.8 | | MHz | extracted |
| Frequency at code 0 | fast process, 1.62 V, 70 C | | 798.8 | | MHz | extracted |
| I/Q phase error | ss_cold, code 127, 20 mismatch seeds, mean minus and plus 3 sigma | -4.45 | 0.29 | 5.03 | deg | extracted |
| LO frequency spread, sigma over mean | tt, code 32, 20 mismatch seeds | | 2.39 | | % | extracted |
| ITAIL spread, sigma over mean | tt, code 0, 20 mismatch seeds | | 1.89 | | % | schematic |
| Guard filter peak while running | ff_hot, code 0's current, 20 mismatch seeds | 0.005 | 0.019 | 0.055 | VDD | extracted |

The I/Q error at ss_cold and code 127 exceeds the 5 degrees that the specification sets for the I/Q error by
0.03 degree at mean plus 3 sigma, and is listed in `signoff/pending`. At the 1.00 GHz code at tt it stays within -2.63 to 3.12 degrees.
At the 1.00 GHz code of ss_cold (70) the I/Q error exceeds 5 degrees. The sign-off's own draw reads -4.27 to
4.83 degrees there, but the third of three draws reads -5.72 to 5.52 degrees (`make iq-draws` of commit
b438122, `runs/iq_draws.txt`).

### Calibration logic

| Figure | Value |
|---|---|
| Cells on sky130hd, tap cells not counted | 688, 95 of them flip-flops |
| Cell area | 6742.7 um2 |
| Worst setup slack, slow and fast corners, 5% derate | 1.025 ns |
| Worst hold slack, same corners | 0.195 ns |
| Routing and DRC violations | 0 |
| Self-checking testbench failures, unknown outputs after reset | 0, 0 |

The flow constrains CLK32 at 31.25 ns and DIV at 8.0 ns, about 20% faster than DIV at code 127 at ff_hot (1658 MHz over 16, `dco` of commit fe2745c).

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
| tt | 32 | 998.92 | 1.08 |
| ss_cold | 71 | 1000.72 | 0.72 |
| ff_hot | 23 | 1003.51 | 3.51 |

Each residual is within half a code step plus one count (4 MHz), as the search intends (same run as the table
above). The final codes differ by one from those that the `lo` bench finds on transistors (32, 70 and 22) at
ss_cold and ff_hot. The model has no divider load, and one count of 4 MHz spans more than one code step at
ss_cold (3.0 MHz a code there).

## Wake-up

At PD release the bias, the DAC's gate line, the core's tail and head lines and the ring all start together.
The guard holds the ring in its forced state until the head line is up, and the ring then starts in its
fundamental mode, first fast and then settling as its head line settles.

![Wake-up at ss_cold](wake_ss_cold.png)

The diagram is the `lo` bench's wake-up run at ss_cold on the extracted core of commit cc94aaa, at code 117
from its own search (`make datasheet-plots`, recorded in `runs/datasheet_plots.md`). It shows the core before
the leaner ring and the strong-inversion bias, and has not been redrawn since. There PD falls at 20.4 ns, the
ring's first edge comes about 10 ns later, the first cycles run near 1170 MHz while the head line is still
high, and the frequency is within 1% of its settled 999.8 MHz 40.3 ns after the release. The present core
wakes in 41.2 to 47.2 ns over the corners (table above). The model's wake-up is a first-order rise of the DAC
current with the bias and DAC's own time constant, so it starts low and has no start-up delay, and it is meant
for the calibration and not for wake-up figures.

## Frequency against code

![Frequency against code](frequency_code.png)

The curves are the `dco` bench's transistor sweep at each corner with the model dashed over them, from the
same plot run on the core before the leaner ring, when code 127 gave only 1008.5 MHz at ss_cold. They have not
been redrawn. The present sweep reads each code 22 ns after it changes and gives 647.9 to 1118.8 MHz at
ss_cold, 740.6 to 1431.6 MHz at tt and 769.7 to 1658.4 MHz at ff_hot (run of the table above), so 1.00 GHz
lies inside the range at every corner and code 127 meets the 1.10 GHz budget at every corner.

## I/Q phase under mismatch

![I/Q phase error](iq_histogram.png)

The histogram is the `iq` bench of the same plot run, at tt and code 40 on the core before the leaner ring,
and has not been redrawn. The present core at its 1.00 GHz code (32) gives over the same 20 seeds a mean
error of 0.24 degree and a sigma of 0.96 degree, so the mean plus and minus 3 sigma lies between -2.63 and
3.12 degrees against the specification's 5 degrees. The same run spreads the untrimmed frequency at code 32
from 934 to 1036 MHz (sigma 23.8 MHz, 2.39% of the mean), which the calibration absorbs at tt. On a slow die
the spread matters at the top of the range: at ss_cold every one of 20 seeds still reaches 1.00 GHz at code
127 (lowest 1096.7 MHz, mean less 3 sigma 1095.2 MHz), and so does the nominal die with the kit's maximum
wiring (1037.5 MHz), so the calibration finds 1.00 GHz on those dies too.

## Layout

The core (ring, latches, tails and heads, start-up guard and LO buffers) is drawn in Magic and covers
11524 um2 (`signoff run signoff/whelo_core.toml` of commit 1a74df5). The bias, the DAC and the divider are schematics, and their figures here include the top level's
wire estimates between the blocks.

![Core layout](whelo_core_layout.png)
