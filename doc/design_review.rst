Design review
=============

The plan was read against the specification by reviewers who had no part in it, working concrete cases by
hand. A second reading added cases S1 to S4. Each line gives the failing case, its severity, what was done and
what covers it now. Rows named here are rows of ``signoff/whelo.toml`` or of the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A node's main and latch inverters on one starving pair cancel on every edge, so the node stalls near
       0.3 V and the ring never starts after PD release.
     - serious
     - Every inverter, main and latch, has its own tail and head; a latch pair carries about a third of the
       main current.
     - ``stage_dc`` bench and its rows ``stage_rise`` and ``stage_fall`` at every corner, ``startup``,
       ``function``, and the planted fault that puts each latch on its node's main pair.
   * - R2
     - With the bench reference's diode on VDD the power-down figure read 20 uA whatever the macro did.
     - serious
     - The reference's diode and current sit on a supply of their own; only its output device is on VDD. The
       macro opens IREF with a series switch in PD.
     - ``pd`` bench (row ``pd_current``), taken 1 us after PD rises from a running macro.
   * - R3
     - The wake budget left out the pin's 1 pF and the DAC's gate load on vbp; the whole wake-up came to about
       185 ns at ss_cold.
     - serious
     - Lines budgeted by capacitance and current; vbp driven by an 80 uA copy of IREF.
     - ``bias_wake`` bench (row ``bias_wake``) and ``wake`` at every corner.
   * - R4
     - Four stages in a row give a long crossover wire, a 3 to 4 degree I/Q error that only the extracted core
       would show.
     - serious
     - Stages placed 1, 4, 2, 3; estimated wire loads on every ring net; the I/Q budget split into mean and
       sigma.
     - ``iq_error``, ``iq_mean`` and ``iq_sigma`` over 20 seeds; the extracted core is not drawn yet.
   * - R5
     - The calibration logic could not see PD, so a window with the LO stopped kept the MSB and reported a
       wrong code as done.
     - serious
     - The logic takes PD, aborts on it, waits 150 ns after PD release or a code change, and treats a count
       below a stopped-LO floor as an error.
     - Not built yet (listed in ``signoff/pending``).
   * - R6
     - Phase and start-up figures came from untested ``.meas`` lines, and a TRIG/TARG pair can print -270
       degrees.
     - serious
     - Every frequency, phase and settling figure comes from the Tcl package in ``measure/``; lags are wrapped
       into (-180, 180].
     - ``tests/measure.test``.
   * - R7
     - The 128-code sweep of the whole macro would not fit CI.
     - serious
     - ``dco`` simulates bias, DAC and core only, 15 ns a code, saving LOIP and LOIN.
     - The CI run time recorded in the README.
   * - R8
     - The SAR's last window recounted a code, so RANGE_ERROR was never set and code 128 wrapped to 0.
     - minor
     - Keep both counts, count code 0 only when no bit was kept, saturate at 127.
     - Not built yet (listed).
   * - R9
     - The residual budget did not add up.
     - minor
     - Budget of step/2 plus one count on the model.
     - ``cal_error`` once the model exists (listed).
   * - R10
     - Supply pushing at a fixed current is about 55 MHz per 100 mV against a 20 MHz stretch goal.
     - minor
     - None yet; part of itail could track VDD later.
     - ``push`` bench, stretch row ``pushing``.
   * - R11
     - f(0) of 0.9 GHz gives an 11 MHz first step.
     - minor
     - f(0) budgeted at 0.80 GHz or less at every corner.
     - ``code_step`` at every corner.
   * - R12
     - The power table missed the head line and the bench reference.
     - minor
     - Target of 1.75 mA.
     - ``active_power``, with the reference's own branch in the figure.
   * - R13
     - The wake-up measure could read zero for a ring that never stopped or started on frequency.
     - minor
     - Wake-up is the later of the first edge and the last bad cycle; an edge in PD, a short late window or a
       truncated file is an error.
     - ``tests/measure.test`` (wake cases).
   * - R14
     - CI's time limit was called a limit of the specification.
     - minor
     - The budget table calls it CI's own.
     - README.
   * - S1
     - Nothing checks the transistor divider. A divider that misses edges at ff_hot makes the SAR keep the MSB
       and settle near 2 GHz with DONE high.
     - serious
     - ``lo`` also counts LOIP cycles per DIV cycle at the 1.00 GHz code and at code 127, on transistors at
       every corner.
     - Rows ``div_ratio`` and ``div_ratio_top``.
   * - S2
     - The corners pair slow process with 1.62 V, so a core that just meets the range at ss_cold can miss
       1.00 GHz on a slow die at 1.98 V.
     - serious
     - ``dco`` also runs at both crossings. The suggested 1.35 GHz budget at code 127 assumed that frequency
       falls as 1/VDD at a fixed current. In this ring the delay is set by the switches' turn-on, so frequency
       is nearly flat with supply (978, 1005 and 1004 MHz at 1.62, 1.8 and 1.98 V, ``core_ring`` at tt and
       70 uA), and ss at 1.98 V (1275 MHz at 103.5 uA) is faster than ss_cold (1125 MHz). The code 127 budget
       therefore stays at 1.10 GHz at every corner.
     - Rows ``range_high_ss_1v98``, ``range_low_ff_1v62``, ``top_code_budget`` and ``bottom_code_budget``.
   * - S3
     - With one-third-strength latches a common-mode state (stage 1 both high, stage 2 both low, and so on) is
       stable, so a supply ramp with PD low can leave the ring stopped.
     - serious
     - The core holds its ring in the PD-forced state until the head line is up. A filtered common-mode
       detector on stage 1 also forces it, because the state survived with the bias fully up and, on a 10 us
       ramp at ff_hot, formed after the bias detector had released at 0.95 V. Stage 3 carries an identical
       dummy detector and forcers so that I and Q load alike. The detector sees only stage 1 with both
       outputs high; the mirror state with stage 1 both low is not detected and is listed as open.
     - Rows ``startup``, ``startup_fast``, ``startup_slow`` and ``startup_common_mode``; design bench
       ``core_start`` with a 10 us ramp.
   * - S4
     - A stopped LO after a good calibration re-reads the old count, so a later calibration ends at code 127
       with DONE and no error.
     - serious
     - The counter is cleared asynchronously before each window; a missing acknowledgement of the window's
       rise, or a time-out, is a stopped LO.
     - Not built yet (listed, with the rule, in ``signoff/pending``).
