Calibration logic
=================

``whelo_cal`` (``rtl/whelo_cal.sv``) tunes the ring to a target frequency by successive approximation on
CODE. It counts rising DIV edges over windows of exactly 128 CLK32 cycles (4.000 us), so one count is 4 MHz of
LO and a TARGET of 250 asks for 1.00 GHz. The search sets each bit from the MSB down, counts a window, and keeps
the bit when the count is at most TARGET. The macro's frequency rises with code, so seven windows leave the
last code kept and the code above it counted, and the logic takes whichever of the counted codes lies nearest
TARGET. When every bit was dropped, code 0 has not been counted yet, so an eighth window counts it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - ``clk32``
     - input
     - 32.000 MHz reference, the clock of the control logic
   * - ``rst_n``
     - input
     - asynchronous reset, active low, released on ``clk32``
   * - ``start``
     - input
     - a run begins on a rising edge, sampled on ``clk32``
   * - ``pd``
     - input
     - the macro's power-down, taken through a two-flop synchroniser
   * - ``div``
     - input
     - the LO divided by 16, the clock of the counter
   * - ``target[9:0]``
     - input
     - DIV cycles per window wanted (250 for 1.00 GHz)
   * - ``code[6:0]``
     - output
     - DAC code, 64 after reset
   * - ``busy``
     - output
     - high from the edge that takes ``start`` to the edge that ends the run
   * - ``done``
     - output
     - the run finished and ``code`` holds its result
   * - ``range_error``
     - output
     - with ``done``: code 0 counted above TARGET, or code 127 below it
   * - ``aborted``
     - output
     - the run was ended by PD or a stopped LO, or refused, and ``code`` is the one it had before

A run takes 7 windows, or 8 when every bit was dropped. Each window costs 137 CLK32 cycles in the benches
(5 to settle, 128 to count, 3 to read the count back and 1 to decide), so a run lasts about 30 us.

Window and count
----------------

Each code is held for 5 CLK32 cycles (156 ns) before its window opens, which covers the 150 ns the
specification allows for a wake-up. The counter and the DIV side of the synchroniser are cleared
asynchronously for the first two of those cycles. The window enable then reaches the counter through two
flip-flops clocked by DIV, and the synchronised enable comes back to CLK32 through two more as an
acknowledgement. After the window closes, CLK32 waits for the acknowledgement to fall before it copies the
count, so the count has been still for two CLK32 cycles when it crosses.

Stopped LO and power-down
-------------------------

A stopped DIV cannot hang the logic, and it cannot pass an old count off as a new one, because the counter is
cleared before every window. Any one of the following ends the run, restores the code held before it, leaves
``done`` low and raises ``aborted``:

* no acknowledgement of the window's rise by the end of the window (DIV stopped before the window);
* no fall of the acknowledgement within 12 CLK32 cycles of the window's end (DIV stopped during the window);
* a count under 64, far below the 155 counts of code 0 at the slowest corner;
* PD high, as synchronised, at any time while ``busy`` is high.

A start while PD is high is refused in the same way: ``busy`` stays low and ``aborted`` is raised. Note that PD
is seen two CLK32 cycles late, so ``start`` is taken on the third rising edge of CLK32 after PD falls at the
earliest. The first window then opens at least 7 cycles after the release.

Checks
------

The testbench ``bench/logic/whelo_cal_tb.sv`` runs the logic around a behavioural DCO, whose DAC current is
the offset plus the current of every bit that is set, and whose frequency is interpolated linearly between
points of f(I). The curves in ``tests/cases/cal_*.curve`` are written by ``tests/cases/cal_curves.tcl`` from
the recorded code sweeps of the extracted core at tt, ss_cold and ff_hot, with the nominal DAC of 32.5 uA and
0.5 uA a step. Every run is checked for its outcome, its number of windows and its length, and the monitors
check every window for its 128 cycles, its distance from the last code change and PD release, and its count
against the DIV edges that the testbench counted itself.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Expected
   * - tt, ss_cold and ff_hot at TARGET 250
     - ``done``, a code within one count of the code nearest 1.00 GHz
   * - TARGET 3 counts above code 0 and 2 below code 127, each corner
     - ``done`` without ``range_error``
   * - TARGET 8 counts below code 0 and 9 above code 127, each corner
     - ``done`` and ``range_error``, code 0 or 127
   * - PD in a window, PD for two cycles between windows
     - ``aborted`` within 3 cycles, old code
   * - start while PD is high
     - refused, ``aborted``, old code
   * - ``rst_n`` in a window
     - every output at its reset value at once
   * - start while busy
     - ignored, the run ends as usual
   * - DIV stopped from the start, or in a window
     - ``aborted``, old code
   * - LO stopped, low or high, after a good calibration (review case S4)
     - ``aborted``, the good code kept
   * - LO at a fifth of its frequency
     - ``aborted`` by the floor
   * - MSB 2.5 uA short, so code 64 runs 19 MHz below code 63, three targets near the carry
     - ``done``, with the code whose count is nearest TARGET among those counted

The reset test ``bench/logic/whelo_cal_reset_tb.sv`` asserts ``rst_n`` between clock edges, once with DIV
stopped and once running, and counts every output bit that is X or Z at any sample from then on.
``bench/logic.tcl`` runs both in Icarus and prints ``failures`` and ``unknown_outputs``.

The planted fault ``tests/faults/cal_window_short.patch`` closes every window one cycle early.

Flow
----

``bench/flow.tcl`` takes the logic through OpenROAD-flow-scripts on sky130hd with ``flow/config.mk``, in the
run folder that signoff gives it. The flow times the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries together, with a 5% derate early and late. CLK32 is constrained at 31.25 ns. DIV is constrained at
8.0 ns (125 MHz), about 20% above the fastest DIV there is, code 127 at ff_hot (1.66 GHz over 16). The two
clocks are asynchronous, and every path between them is bounded to 8.0 ns with no hold check. The script
prints ``violations`` (routing DRC, antenna, max slew, max capacitance and max fanout), ``setup_slack_ns`` and
``hold_slack_ns`` from the flow's final metrics.

Results
-------

The figures below come from ``signoff sim signoff/whelo.toml logic --out build/logic`` and ``signoff sim
signoff/whelo.toml flow --out build/flow`` at commit e9f9f21.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Row
   * - ``logic.failures``, of 1230 checks
     - 0
     - ``logic_bench``
   * - ``logic.unknown_outputs``
     - 0
     - ``logic_reset``
   * - ``flow.violations``
     - 0
     - ``flow_violations``
   * - ``flow.setup_slack_ns``
     - 1.025
     - ``flow_setup_slack``
   * - ``flow.hold_slack_ns``
     - 0.195
     - ``flow_hold_slack``
   * - cells, less tap cells
     - 688, 95 of them flip-flops
     -
   * - cell area, less tap cells
     - 6742.7 um2 in a die of 20238 um2
     -

The worst setup path runs from ``rst_n`` to the reset of the DIV counter at the slow corner, where the 6.25 ns
input delay counts against the 8.0 ns bound of the crossing. The logic bench took 9 s and the flow 6.1 minutes,
of which pin access in global and detailed routing took about 2.5 minutes. With the planted fault applied to
a copy of the same commit, the testbench reports 439 failures.

The calibration at TARGET 250 ends on these codes in the testbench.

=======  ====  ============================
Curve    Code  Frequency on the curve (MHz)
=======  ====  ============================
tt       41    1000.59
ss_cold  121   1001.33
ff_hot   27    1003.23
=======  ====  ============================
