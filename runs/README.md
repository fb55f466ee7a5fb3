# Recorded runs

| File | Written by | Run |
|---|---|---|
| `signoff_table.md` | `signoff run signoff/whelo.toml`, its `spec/table.md` | `.ci/run` of commit 6aaf2de in a clean clone |
| `dco_codes_tt.csv`, `dco_codes_ss_cold.csv`, `dco_codes_ff_hot.csv` | the post script of the `dco` deck of commit 3a27248, frequency of every code in MHz, extracted core before the leaner ring; kept as the source of the logic testbench's curves (`tests/cases/cal_curves.tcl`) | `.ci/run` of commit 3a27248 in a clean clone, bench `dco` |
| `crossings.md` | `make crossings` (`bench/crossings.tcl`) | commit cdc181d, the core, bias and DAC before the leaner ring and the strong-inversion bias; not run since |
| `wiring.txt` | `make wiring` | the commit named in its first line |
| `dac_mismatch.md` | `signoff sim` of `dac_dc` with samples, then `bench/post/dac_mismatch.tcl` | commit a9bea37 at tt (with commit df80a58 for comparison), and an older record of commit 2f1fe62 |
| `datasheet_plots.md`, with `doc/frequency_code.png`, `doc/iq_histogram.png`, `doc/wake_ss_cold.png` and their `.txt` caption data | `make datasheet-plots` (`doc/plots.py`) | commit fdc20e3, five `signoff sim` runs |
| `design_benches.txt` | `make design-benches` | the working tree of commit ac384f8, before the core was drawn |

## Crossings

At every crossing the ring restarts from both stuck states at codes 0 and 127, the bias wakes within its
row, the DAC's carries stay positive, and the divider divides by 16 up to its row for that process. The
extracted core reaches 1014.7 MHz at 96 uA (code 127) at the slowest crossing (ss with res and cap low), and
at most 771 MHz at 32.5 uA (code 0) at the fast crossings, so 1.00 GHz stays inside the DAC's range at all of them. The
misses that the file lists are of three kinds: the 1.10 GHz budget at code 127 (`ring_code127`), which is
missed at every slow crossing as at ss_cold; the core's 1.4 mA supply budget (`ring_current`), which is also
missed at typical; and rows written for another corner.

The first run, on commit d083812, found the ring stuck at ss, 1.62 V and 70 C with stage 1 both high at code
127. The forcers on stages 1 and 3 were widened for it (design notes, Core), and the run was repeated on
commit cdc181d.
