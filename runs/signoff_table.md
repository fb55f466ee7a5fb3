| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro on transistors: wakes, oscillates in quadrature and is tuned to 1.00 GHz by its own code search | at least 980, at most 1020 | 999.35 | MHz | tt | 999.35 | 999.35 | met on the schematic |
| whole macro on transistors at every corner, as function_tt | at least 980, at most 1020 | 999.35 | MHz | tt | 999.35 | 1000.5 | met on the schematic |
| ring starts from a supply ramp with PD low in its fundamental mode: Q lags I (a harmonic mode makes Q lead) | at least 45, at most 135 | 89.869 | deg | ff_hot | 89.869 | 89.875 | met on the schematic |
| whole macro on transistors at 1.00 GHz, bench reference included | at most 4 | 3.9367 | mW | tt | 3.9367 | 3.9367 | met on the schematic |
| supply current in power-down on transistors, taken from a transient | at most 2 | 0.024845 | uA | ff_hot | 0.024845 | 0.024845 | met on the schematic |
| PD release to within 1% of settled frequency, extracted core with DAC and bias as schematic | at most 150 | 41.24 | ns | ff_hot | 38.786 | 41.24 | met on the schematic |
| lowest frequency over the 128 codes, extracted core | at most 1000 | 773.47 | MHz | ff_hot | 626.13 | 773.47 | met on the schematic |
| highest frequency over the 128 codes, extracted core | at least 1000 | 1008.5 | MHz | ss_cold | 1008.5 | 1527.7 | met on the schematic |
| largest adjacent-code frequency step in magnitude over all 127 steps, extracted core | at most 15 | 9.4301 | MHz | ff_hot | 6.3455 | 9.4301 | met on the schematic |
| untrimmed I/Q phase error, 20 mismatch seeds, schematic with wire loads or the extracted core | at least -5, at most 5 | -2.4201 | deg | tt, 3sigma of 20 samples | -2.4201 | 2.0868 | met on the schematic |
| magnitude of the frequency error after calibration, model with parameters from this corner's block simulations | at most 20 | 2.707 | MHz | tt | 0.91081 | 2.707 | met on the schematic |
| largest frequency difference between the model and the extracted core over all 128 codes | at most 2 | 0.34239 | % | ff_hot | 0.16124 | 0.34239 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners | at least 0 | 1.025 | ns | tt | 1.025 | 1.025 | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.195 | ns | tt | 0.195 | 0.195 | met |
| wake-up stretch goal | at most 80 | 41.24 | ns | ff_hot | 38.786 | 41.24 | met on the schematic (stretch) |
| magnitude of frequency change per 100 mV of supply at a fixed code, at typical | at most 20 | 28.873 | MHz | tt | 28.873 | 28.873 | missed on the schematic (stretch) |
| I-to-Q lag of the whole macro at its 1.00 GHz code, nominal devices | at least 85, at most 95 | 89.859 | deg | ff_hot | 89.859 | 89.872 | met on the schematic |
| LOIP cycles per DIV cycle at the 1.00 GHz code, whole macro on transistors | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| LOIP cycles per DIV cycle at code 127, where the LO is fastest | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| highest frequency over the codes, slow process at 1.98 V and 0 C | at least 1000 | 1319.8 | MHz | ss_cold vdd=1.98 | 1319.8 | 1319.8 | met on the schematic |
| lowest frequency over the codes, fast process at 1.62 V and 70 C | at most 1000 | 771.79 | MHz | ff_hot vdd=1.62 | 771.79 | 771.79 | met on the schematic |
| frequency at code 127, at least 1.10 GHz at every corner | at least 1100 | 1008.5 | MHz | ss_cold | 1008.5 | 1527.7 | missed on the schematic |
| frequency at code 0, at most 0.80 GHz at every corner, so the first step stays small | at most 800 | 773.47 | MHz | ff_hot | 626.13 | 773.47 | met on the schematic |
| mean I/Q phase error over the mismatch run, the systematic part | at least -0.5, at most 0.5 | -0.16667 | deg | tt, mean of 20 samples | -0.16667 | -0.16667 | met on the schematic |
| standard deviation of the I/Q phase error over the mismatch run | at most 1.1 | 0.75116 | deg | tt, sigma of 20 samples | 0.75116 | 0.75116 | met on the schematic |
| 100 ps supply ramp with PD low from all nodes at 0 V: fundamental mode, Q lags I | at least 45, at most 135 | 89.869 | deg | ff_hot | 89.869 | 89.875 | met on the schematic |
| 1 us supply ramp with PD low from all nodes at 0 V: fundamental mode, Q lags I | at least 45, at most 135 | 89.869 | deg | ff_hot | 89.869 | 89.875 | met on the schematic |
| PD low, bias settled, ring started with stage 1 both high (level 1) or both low (level 0): fundamental mode, Q lags I | at least 45, at most 135 | 89.848 | deg | ff_hot code=0 level=1 | 89.848 | 89.881 | met on the schematic |
| RMS of LOIP - LOIN over VDD from 140 to 200 ns in the same runs: about 0.8 running, near 0 left stuck | at least 0.5 | 0.7469 |  | ff_hot code=127 level=1 | 0.7469 | 0.86785 | met on the schematic |
| time the guard holds the ring once it fires, the filter's fall across the Schmitt hysteresis | at least 1 | 6.0658 | ns | ff_hot code=0 level=0 | 6.0658 | 12.649 | met on the schematic |
| peak of the guard's filter over VDD from 140 to 200 ns, running, under half the Schmitt trigger's upper threshold | at most 0.3 | 0.013246 |  | ff_hot code=0 level=1 | 0.0015607 | 0.013246 | met on the schematic |
| larger of the HOLD to HOLDB skews at firing and release, under one stage delay at ff_hot and code 127 | at most 85 | 80.057 | ps | ss_cold code=127 level=1 | 55.418 | 80.057 | met on the schematic |
| rising node over VDD while its latch pulls down, one stage at ITAIL = 32.5 uA (code 0), DC | at least 0.75 | 0.92737 |  | ss_cold | 0.92737 | 0.94994 | met on the schematic |
| one minus the falling node over VDD while its latch pulls up, one stage at ITAIL = 32.5 uA (code 0), DC | at least 0.75 | 0.95892 |  | ff_hot | 0.95892 | 0.9625 | met on the schematic |
| charge over swing of the bench's LO load, 50 fF within 5% | at least 47.5, at most 52.5 | 49.688 | fF | tt | 49.688 | 49.688 | met |
| PD release to ITAIL within 0.5%, bias and DAC with the bench reference's 1 pF pin, code 60 | at most 60 | 48.424 | ns | ss_cold | 41.023 | 48.424 | met on the schematic |
| phase margin of the loop that sets VBP from Mref, broken at Mref's gate, code 60 with PD low | at least 45 | 52.285 | deg | ff_hot | 52.285 | 53.3 | met on the schematic |
| ITAIL at code 0, 32.5 uA within 10% | at least 29.25, at most 35.75 | 33.219 | uA | ff_hot | 32.018 | 33.219 | met on the schematic |
| ITAIL at code 127, 96 uA within 10% | at least 86.4, at most 105.6 | 97.877 | uA | ff_hot | 95.466 | 97.877 | met on the schematic |
| largest of the steps 0 to 1, 63 to 64 and 126 to 127, one LSB of 0.5 uA nominal | at most 0.75 | 0.52106 | uA | ss_cold | 0.50537 | 0.52106 | met on the schematic |
| largest distance from VDD of any DAC unit drain, 1 us into PD | at least -20, at most 20 | 0 | mV | ff_hot | 0 | 0 | met on the schematic |
| ITAIL step from code 15 to 16, positive in every one of 20 mismatch samples | at least 0 | 0.93831 | LSB | tt sample 13 | 0.93831 | 1.0912 | met on the schematic |
| ITAIL step from code 31 to 32, positive in every one of 20 mismatch samples | at least 0 | 0.81916 | LSB | tt sample 4 | 0.81916 | 1.1267 | met on the schematic |
| ITAIL step from code 63 to 64, positive in every one of 20 mismatch samples | at least 0 | 0.73907 | LSB | tt sample 20 | 0.73907 | 1.2299 | met on the schematic |
| mean minus and plus 3 sigma of the 15 to 16 step over 20 mismatch samples | at least 0, at most 1.5 | 1.1266 | LSB | tt, 3sigma of 20 samples | 0.87979 | 1.1266 | met on the schematic |
| mean minus and plus 3 sigma of the 31 to 32 step over 20 mismatch samples | at least 0, at most 1.5 | 1.2227 | LSB | tt, 3sigma of 20 samples | 0.7818 | 1.2227 | met on the schematic |
| mean minus and plus 3 sigma of the 63 to 64 step over 20 mismatch samples | at least 0, at most 1.5 | 1.3721 | LSB | tt, 3sigma of 20 samples | 0.64807 | 1.3721 | met on the schematic |
| DONE high from before the late window to the end of the cal run, whelo_cal around the model | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| RANGE_ERROR low at the end of the cal run: 1.00 GHz lies inside the model's range at this corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| ABORTED low at the end of the cal run: no window saw a stopped LO | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
