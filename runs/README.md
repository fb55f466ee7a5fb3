# Recorded runs

| File | Written by | Run |
|---|---|---|
| `signoff_table.md` | `signoff run signoff/whelo.toml`, its `spec/table.md` | `.ci/run` of commit 5e56d81 in a clean clone |
| `dco_codes_tt.csv`, `dco_codes_ss_cold.csv`, `dco_codes_ff_hot.csv` | the post script of the `dco` deck of commit 3a27248, frequency of every code in MHz, extracted core before the leaner ring; kept as the source of the logic testbench's curves (`tests/cases/cal_curves.tcl`) | `.ci/run` of commit 3a27248 in a clean clone, bench `dco` |
| `crossings.md` | `make crossings` (`bench/crossings.tcl`) | commit 23cf41a |
| `wiring.txt` | `make wiring` | the commit named in its first line |
| `iq_draws.txt` | `make iq-draws` | the commit named in its first line |
| `dac_mismatch.md` | `signoff sim` of `dac_dc` with samples, then `bench/post/dac_mismatch.tcl` | commit a9bea37 at tt (with commit df80a58 for comparison), and an older record of commit 2f1fe62 |
| `datasheet_plots.md`, with `doc/frequency_code.png`, `doc/iq_histogram.png`, `doc/wake_ss_cold.png` and their `.txt` caption data | `make datasheet-plots` (`doc/plots.py`) | commit c20476a, five `signoff sim` runs, drawn with the `doc/plots.py` of the commit after it |
| `design_benches.txt` | `make design-benches` | the working tree of commit ac384f8, before the core was drawn |

## I/Q draws

`make iq-draws` runs every row of the `iq` bench on two mismatch draws besides the sign-off's own. On commit
b438122, with the former LO buffers, the third draw missed the row at ss_cold's 1.00 GHz code (-5.72 to 5.52
degrees). The present record, of commit c20476a, meets every I/Q row on both draws, and the widest band is
-3.80 to 3.94 degrees at ss_cold and code 73. Both records hold the `iq` bench at code 32 at tt, its 1.00 GHz
code before the LO buffer change (it now holds 34). Both also show `frequency_spread` over its 2.5% at tt
(2.70% then, 3.10% and 3.08% now), and the first showed `iq_sigma` at 1.21 degrees against 1.1. The first
miss is listed in `signoff/pending` as `frequency_spread_draws`, and the second was met on the later record.

## Crossings

The record of commit 23cf41a is of the leaner ring, the strong-inversion bias and the 31.25 uA DAC offset. At
every crossing the ring restarts from both stuck states at codes 0 and 127, the bias wakes within its row, the
DAC's carries stay positive, and the divider divides by 16 up to its row for that process. The extracted core
reaches at least 1127.6 MHz at 96 uA (code 127) at every slow crossing (ss, 1.62 V and 70 C), and at most
829.5 MHz at 32.5 uA at the fast crossings (ff, 1.62 V and 70 C, a little above code 0's 31.25 uA), so 1.00 GHz
stays inside the DAC's range at all of them. The guard's hold lines stay within 80.5 ps of each other.

Three kinds of miss are listed. `ring_settle`, the core's settling from PD release to within 1% with an ideal
ITAIL, reads 51.0 to 52.3 ns at three crossings (ss at 70 C, ff at 1.62 V and 0 C, and ss with res and cap
low) against its 50 ns design budget. The whole macro's `wake` row (150 ns) is not at risk there, since the
locked corners read 41.2 to 47.2 ns, but the budget is missed and not yet repaired. The core's 1.4 mA supply
budget (`ring_current`) is missed as at typical (`signoff/pending`). The rest are rows written for another
corner: `ring_centre` (the 1.00 GHz current of typical), `ring_code0` (1.98 V, against `ring_code0_low_supply`
at 1.62 V) and the divider's fast range row at ss_rc_low.

The first run, on commit d083812, found the ring stuck at ss, 1.62 V and 70 C with stage 1 both high at code
127. The forcers on stages 1 and 3 were widened for it (design notes, Core), and the run was repeated on
commit cdc181d.
