# Sign-off table of commit ac384f8

Written by `signoff run signoff/whelo.toml` (build/signoff/whelo/spec/table.md), run through `.ci/run` in a clean clone on 2026-12-20. Every figure is from the schematic with estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro on transistors: wakes, oscillates in quadrature and is tuned to 1.00 GHz by its own code search | at least 980, at most 1020 | 1001.5 | MHz | tt | 1001.5 | 1001.5 | met on the schematic |
| whole macro on transistors at every corner, as function_tt | at least 980, at most 1020 | 1001.6 | MHz | ff_hot | 998.48 | 1001.6 | met on the schematic |
| ring starts from a supply ramp with PD low in its fundamental mode: Q lags I (a harmonic mode makes Q lead) | at least 45, at most 135 | 90.011 | deg | ff_hot | 90.007 | 90.011 | met on the schematic |
| whole macro on transistors at 1.00 GHz, bench reference included | at most 4 | 2.8174 | mW | tt | 2.8174 | 2.8174 | met on the schematic |
| supply current in power-down on transistors, taken from a transient | at most 2 | 0.019796 | uA | ff_hot | 0.019796 | 0.019796 | met on the schematic |
| PD release to within 1% of settled frequency, extracted core with DAC and bias as schematic | at most 150 | 30.34 | ns | ss_cold | 25.281 | 30.34 | met on the schematic |
| lowest frequency over the 128 codes, extracted core | at most 1000 | 674.07 | MHz | ff_hot | 585.77 | 674.07 | met on the schematic |
| highest frequency over the 128 codes, extracted core | at least 1000 | 1100.8 | MHz | ss_cold | 1100.8 | 1456 | met on the schematic |
| largest adjacent-code frequency step in magnitude over all 127 steps, extracted core | at most 15 | 7.9907 | MHz | ff_hot | 6.0364 | 7.9907 | met on the schematic |
| untrimmed I/Q phase error, 20 mismatch seeds, schematic with wire loads or the extracted core | at least -5, at most 5 | -2.9219 | deg | tt, 3sigma of 20 samples | -2.9219 | 2.7538 | met on the schematic |
| magnitude of the frequency error after calibration, model with parameters from this corner's block simulations | at most 20 |  | MHz |  |  |  | not measured |
| largest frequency difference between the model and the extracted core over all 128 codes | at most 2 |  | % |  |  |  | not measured |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| wake-up stretch goal | at most 80 | 30.34 | ns | ss_cold | 25.281 | 30.34 | met on the schematic (stretch) |
| magnitude of frequency change per 100 mV of supply at a fixed code, at typical | at most 20 | 21.618 | MHz | tt | 21.618 | 21.618 | missed on the schematic (stretch) |
| I-to-Q lag of the whole macro at its 1.00 GHz code, nominal devices | at least 85, at most 95 | 90.011 | deg | tt | 90.008 | 90.011 | met on the schematic |
| LOIP cycles per DIV cycle at the 1.00 GHz code, whole macro on transistors | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| LOIP cycles per DIV cycle at code 127, where the LO is fastest | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| highest frequency over the codes, slow process at 1.98 V and 0 C | at least 1000 | 1296.2 | MHz | ss_cold vdd=1.98 | 1296.2 | 1296.2 | met on the schematic |
| lowest frequency over the codes, fast process at 1.62 V and 70 C | at most 1000 | 697.84 | MHz | ff_hot vdd=1.62 | 697.84 | 697.84 | met on the schematic |
| frequency at code 127, at least 1.10 GHz at every corner | at least 1100 | 1100.8 | MHz | ss_cold | 1100.8 | 1456 | met on the schematic |
| frequency at code 0, at most 0.80 GHz at every corner, so the first step stays small | at most 800 | 674.07 | MHz | ff_hot | 585.77 | 674.07 | met on the schematic |
| mean I/Q phase error over the mismatch run, the systematic part | at least -0.5, at most 0.5 | -0.08406 | deg | tt, mean of 20 samples | -0.08406 | -0.08406 | met on the schematic |
| standard deviation of the I/Q phase error over the mismatch run | at most 1.1 | 0.94594 | deg | tt, sigma of 20 samples | 0.94594 | 0.94594 | met on the schematic |
| 100 ps supply ramp with PD low from all nodes at 0 V: fundamental mode, Q lags I | at least 45, at most 135 | 90.011 | deg | ff_hot | 90.007 | 90.011 | met on the schematic |
| 1 us supply ramp with PD low from all nodes at 0 V: fundamental mode, Q lags I | at least 45, at most 135 | 90.011 | deg | ff_hot | 90.007 | 90.011 | met on the schematic |
| PD low, supply up, ring nodes started in the stable common-mode state: fundamental mode, Q lags I | at least 45, at most 135 | 90.011 | deg | ff_hot | 90.007 | 90.011 | met on the schematic |
| rising node over VDD while its latch pulls down, one stage at ITAIL = 40 uA, DC | at least 0.75 | 0.95001 |  | ss_cold | 0.95001 | 0.96102 | met on the schematic |
| one minus the falling node over VDD while its latch pulls up, one stage at ITAIL = 40 uA, DC | at least 0.75 | 0.97236 |  | ff_hot | 0.97236 | 0.97506 | met on the schematic |
| charge over swing of the bench's LO load, 50 fF within 5% | at least 47.5, at most 52.5 | 49.688 | fF | tt | 49.688 | 49.688 | met |
| PD release to ITAIL within 0.5%, bias and DAC with the bench reference's 1 pF pin, code 60 | at most 60 | 34.45 | ns | ss_cold | 27.807 | 34.45 | met on the schematic |
| ITAIL at code 0, 40 uA within 10% | at least 36, at most 44 | 42.81 | uA | ff_hot | 38.387 | 42.81 | met on the schematic |
| ITAIL at code 127, 103.5 uA within 10% | at least 93.15, at most 113.85 | 110.53 | uA | ff_hot | 99.065 | 110.53 | met on the schematic |
| largest of the steps 0 to 1, 63 to 64 and 126 to 127, one LSB of 0.5 uA nominal | at most 0.75 | 0.56576 | uA | ss_cold | 0.50564 | 0.56576 | met on the schematic |
