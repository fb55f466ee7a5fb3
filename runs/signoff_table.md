| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro on transistors: wakes, oscillates in quadrature and is tuned to 1.00 GHz by its own code search | at least 980, at most 1020 | 1002.6 | MHz | tt | 1002.6 | 1002.6 | met on the schematic |
| whole macro on transistors at every corner, as function_tt | at least 980, at most 1020 | 1002.6 | MHz | tt | 999.99 | 1002.6 | met on the schematic |
| ring starts from a supply ramp with PD low in its fundamental mode: Q lags I (a harmonic mode makes Q lead) | at least 45, at most 135 | 89.89 | deg | ff_hot | 89.89 | 89.9 | met on the schematic |
| whole macro on transistors at 1.00 GHz, bench reference included | at most 4 | 3.5576 | mW | tt | 3.5576 | 3.5576 | met on the schematic |
| supply current in power-down on transistors, taken from a transient | at most 2 | 0.11685 | uA | ff_hot | 0.11685 | 0.11685 | met on the schematic |
| PD release to within 1% of settled frequency, extracted core with DAC and bias as schematic | at most 150 | 46.718 | ns | ff_hot | 40.921 | 46.718 | met on the schematic |
| lowest frequency over the 128 codes, extracted core | at most 1000 | 759.02 | MHz | ff_hot | 641 | 759.02 | met on the schematic |
| highest frequency over the 128 codes, extracted core | at least 1000 | 1109 | MHz | ss_cold | 1109 | 1641.6 | met on the schematic |
| largest adjacent-code frequency step in magnitude over all 127 steps, extracted core | at most 15 | 11.063 | MHz | ff_hot | 7.1215 | 11.063 | met on the schematic |
| untrimmed I/Q phase error, 20 mismatch seeds, schematic with wire loads or the extracted core | at least -5, at most 5 | 2.429 | deg | tt, 3sigma of 20 samples | -2.173 | 2.429 | met on the schematic |
| magnitude of the frequency error after calibration, model with parameters from this corner's block simulations | at most 20 | 0.99468 | MHz | tt | 0.35923 | 0.99468 | met on the schematic |
| largest frequency difference between the model and the extracted core over all 128 codes | at most 2 | 0.34701 | % | ff_hot | 0.067353 | 0.34701 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners | at least 0 | 1.025 | ns | tt | 1.025 | 1.025 | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.195 | ns | tt | 0.195 | 0.195 | met |
| wake-up stretch goal | at most 80 | 46.718 | ns | ff_hot | 40.921 | 46.718 | met on the schematic (stretch) |
| magnitude of frequency change per 100 mV of supply at a fixed code, at typical | at most 20 | 22.082 | MHz | tt | 22.082 | 22.082 | missed on the schematic (stretch) |
| I-to-Q lag of the whole macro at its 1.00 GHz code, nominal devices | at least 85, at most 95 | 89.883 | deg | ff_hot | 89.883 | 89.925 | met on the schematic |
| LOIP cycles per DIV cycle at the 1.00 GHz code, whole macro on transistors | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| LOIP cycles per DIV cycle at code 127, where the LO is fastest | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| frequency at code 127, slow process at 1.98 V and 0 C | at least 1000 | 1427.4 | MHz | ss_cold vdd=1.98 | 1427.4 | 1427.4 | met on the schematic |
| frequency at code 0, fast process at 1.62 V and 70 C | at most 1000 | 788.25 | MHz | ff_hot code=0 vdd=1.62 | 788.25 | 788.25 | met on the schematic |
| whole macro at code 127 over 20 mismatch samples: every sample reaches 1.00 GHz | at least 1000 | 1095 | MHz | ss_cold sample 7 | 1095 | 1127.7 | met on the schematic |
| the same samples: mean less 3 sigma at least 1.00 GHz | at least 1000 | 1084 | MHz | ss_cold, 3sigma of 20 samples | 1084 | 1143.3 | met on the schematic |
| I/Q phase error of the same samples, mean plus and minus 3 sigma | at least -5, at most 5 | 4.1798 | deg | ss_cold, 3sigma of 20 samples | -3.6228 | 4.1798 | met on the schematic |
| I/Q phase error at code 73, the 1.00 GHz code of ss_cold, 100 mismatch samples: mean plus and minus 3 sigma | at least -5, at most 5 | -3.1822 | deg | ss_cold code=73, 3sigma of 100 samples | -3.1822 | 3.1038 | met on the schematic |
| I/Q phase error at code 24, the 1.00 GHz code of ff_hot, 20 mismatch samples: mean plus and minus 3 sigma | at least -5, at most 5 | 1.6206 | deg | ff_hot code=24, 3sigma of 20 samples | -1.4859 | 1.6206 | met on the schematic |
| code 127 with every extracted capacitor of the core scaled to the kit's maximum wiring | at least 1000 | 1028.9 | MHz | ss_cold code=127 wiring=1 | 1028.9 | 1028.9 | met on the schematic |
| sigma over mean of the LO frequency at the 1.00 GHz code of tt over the iq samples, at most 2.5% | at most 0.025 | 0.02441 |  | tt, sigma/mean of 20 samples | 0.02441 | 0.02441 | met on the schematic |
| peak of the guard's filter over VDD while the drawn core runs at code 0's current, 20 mismatch samples | at most 0.3 | 0.017509 |  | ff_hot sample 13 | 0.0050165 | 0.017509 | met on the schematic |
| active power at 1.00 GHz with 15% margin on the specification's 4 mW | at most 3.4 | 3.5576 | mW | tt | 3.5576 | 3.5576 | missed on the schematic |
| frequency at code 127, at least 1.10 GHz at every corner | at least 1100 | 1109 | MHz | ss_cold | 1109 | 1641.6 | met on the schematic |
| frequency at code 0, at most 0.80 GHz at every corner, so the first step stays small | at most 800 | 759.02 | MHz | ff_hot | 641 | 759.02 | met on the schematic |
| mean I/Q phase error over the mismatch run, the systematic part | at least -0.5, at most 0.5 | 0.12797 | deg | tt, mean of 20 samples | 0.12797 | 0.12797 | met on the schematic |
| standard deviation of the I/Q phase error over the mismatch run | at most 1.1 | 0.76699 | deg | tt, sigma of 20 samples | 0.76699 | 0.76699 | met on the schematic |
| 100 ps supply ramp with PD low from all nodes at 0 V: fundamental mode, Q lags I | at least 45, at most 135 | 89.892 | deg | ff_hot | 89.892 | 89.903 | met on the schematic |
| 1 us supply ramp with PD low from all nodes at 0 V: fundamental mode, Q lags I | at least 45, at most 135 | 89.892 | deg | ff_hot | 89.892 | 89.9 | met on the schematic |
| PD low, bias settled, ring started with stage 1 both high (level 1) or both low (level 0): fundamental mode, Q lags I | at least 45, at most 135 | 89.872 | deg | ff_hot code=0 level=1 | 89.872 | 89.904 | met on the schematic |
| RMS of LOIP - LOIN over VDD from 80 to 120 ns in the same runs: about 0.8 running, near 0 left stuck | at least 0.5 | 0.73433 |  | ff_hot code=127 level=1 | 0.73433 | 0.87073 | met on the schematic |
| time the guard holds the ring once it fires, the filter's fall across the Schmitt hysteresis | at least 1 | 5.9894 | ns | ff_hot code=0 level=0 | 5.9894 | 12.451 | met on the schematic |
| peak of the guard's filter over VDD from 80 to 120 ns, running, under half the Schmitt trigger's upper threshold | at most 0.3 | 0.0094139 |  | ff_hot code=0 level=1 | 0.00068993 | 0.0094139 | met on the schematic |
| larger of the HOLD to HOLDB skews at firing and release, under one stage delay at ff_hot and code 127 | at most 85 | 80.743 | ps | ss_cold code=127 level=0 | 55.071 | 80.743 | met on the schematic |
| rising node over VDD while its latch pulls down, one stage at ITAIL = 32.5 uA (code 0), DC | at least 0.75 | 0.94367 |  | ss_cold | 0.94367 | 0.95928 | met on the schematic |
| one minus the falling node over VDD while its latch pulls up, one stage at ITAIL = 32.5 uA (code 0), DC | at least 0.75 | 0.95854 |  | ff_hot | 0.95854 | 0.96079 | met on the schematic |
| charge over swing of the bench's LO load, 50 fF within 5% | at least 47.5, at most 52.5 | 49.688 | fF | tt | 49.688 | 49.688 | met |
| PD release to ITAIL within 0.5%, bias and DAC with the bench reference's 1 pF pin, code 60 | at most 60 | 42.439 | ns | ff_hot | 35.812 | 42.439 | met on the schematic |
| phase margin of the loop that sets VBP from Mref, broken at Mref's gate, code 60 with PD low | at least 45 | 50.622 | deg | ff_hot | 50.622 | 51.809 | met on the schematic |
| ITAIL at code 0, 31.25 uA nominal, within 29.25 to 35.75 uA | at least 29.25, at most 35.75 | 30.198 | uA | ss_cold | 30.198 | 31.461 | met on the schematic |
| ITAIL at code 127, 96 uA within 10% | at least 86.4, at most 105.6 | 92.411 | uA | ss_cold | 92.411 | 95.148 | met on the schematic |
| largest of the steps 0 to 1, 63 to 64 and 126 to 127, one LSB of 0.5 uA nominal | at most 0.75 | 0.51112 | uA | ss_cold | 0.49841 | 0.51112 | met on the schematic |
| sigma over mean of ITAIL at code 0 over 20 mismatch samples of bias and DAC, at most 2.5% | at most 0.025 | 0.018877 |  | tt, sigma/mean of 20 samples | 0.018877 | 0.018877 | met on the schematic |
| largest distance from VDD of any DAC unit drain, 1 us into PD | at least -20, at most 20 | 0 | mV | ff_hot | 0 | 0 | met on the schematic |
| ITAIL step from code 15 to 16, positive in every one of 20 mismatch samples | at least 0 | 0.95034 | LSB | tt sample 13 | 0.95034 | 1.1533 | met on the schematic |
| ITAIL step from code 31 to 32, positive in every one of 20 mismatch samples | at least 0 | 0.85065 | LSB | tt sample 13 | 0.85065 | 1.1026 | met on the schematic |
| ITAIL step from code 63 to 64, positive in every one of 20 mismatch samples | at least 0 | 0.81532 | LSB | tt sample 7 | 0.81532 | 1.1633 | met on the schematic |
| mean minus and plus 3 sigma of the 15 to 16 step over 20 mismatch samples | at least 0, at most 1.5 | 1.1767 | LSB | tt, 3sigma of 20 samples | 0.88171 | 1.1767 | met on the schematic |
| mean minus and plus 3 sigma of the 31 to 32 step over 20 mismatch samples | at least 0, at most 1.5 | 1.1698 | LSB | tt, 3sigma of 20 samples | 0.77354 | 1.1698 | met on the schematic |
| mean minus and plus 3 sigma of the 63 to 64 step over 20 mismatch samples | at least 0, at most 1.5 | 1.2749 | LSB | tt, 3sigma of 20 samples | 0.71768 | 1.2749 | met on the schematic |
| DONE high from before the late window to the end of the cal run, whelo_cal around the model | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| RANGE_ERROR low at the end of the cal run: 1.00 GHz lies inside the model's range at this corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| ABORTED low at the end of the cal run: no window saw a stopped LO | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
