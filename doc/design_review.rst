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
     - The core is drawn as a 2 x 2, half a ring over the same half turned by 180 degrees, so every ring
       link and both hops are of one length; the I/Q budget split into mean and sigma.
     - ``iq_error``, ``iq_mean`` and ``iq_sigma`` over 20 seeds on the extracted core; ``core_lag`` in
       ``signoff/whelo_core.toml`` and its planted fault ``crossover_outside``.
   * - R5
     - The calibration logic could not see PD, so a window with the LO stopped kept the MSB and reported a
       wrong code as done.
     - serious
     - The logic takes PD, aborts on it, waits 150 ns after PD release or a code change, and treats a count
       below a stopped-LO floor as an error.
     - ``logic`` bench (row ``logic_bench``): PD in a window and between windows, start while PD is high,
       DIV stopped, ``rst_n`` in a window, start while busy, and the 150 ns wait measured before every window.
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
     - ``dco`` simulates bias, DAC and core only, saving LOIP and LOIN, 28 ns a code in four runs side by
       side.
     - The CI run time recorded in the README.
   * - R8
     - The SAR's last window recounted a code, so RANGE_ERROR was never set and code 128 wrapped to 0.
     - minor
     - Keep both counts, count code 0 only when no bit was kept, saturate at 127.
     - ``logic`` bench (row ``logic_bench``): targets below code 0 and above code 127 at each corner.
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
       dummy detector and forcers so that I and Q load alike. The detector now reads both polarities
       (R16).
     - Rows ``startup``, ``startup_fast`` and ``startup_slow``, the rows of R16, and the design bench
       ``core_start`` with a 10 us ramp.
   * - S4
     - A stopped LO after a good calibration re-reads the old count, so a later calibration ends at code 127
       with DONE and no error.
     - serious
     - The counter is cleared asynchronously before each window; a missing acknowledgement of the window's
       rise, or a time-out, is a stopped LO.
     - ``logic`` bench (row ``logic_bench``): the LO stopped low and stopped high after a good calibration.
   * - R15
     - With 1 x 1 um DAC units at 0.5 uA (moderate inversion), 40 seeds at tt gave a code 63 to 64 step from
       -1.1 to +2.9 LSB, negative in 5, so the SAR's premise of a rising frequency failed.
     - serious
     - Units of 1.5 x 10 um in strong inversion, every bit steered to VSS when off, VBP driven by a
       follower inside a loop around ``Mref``.
     - ``dac_dc`` over 20 seeds at every corner: ``dac_carry15``, ``dac_carry31``, ``dac_carry63`` (every
       carry positive) and their ``_3sigma`` rows (mean plus 3 sigma at most 1.5 LSB);
       ``runs/dac_mismatch.md`` with 300 samples of another draw; ``bias_wake`` and ``bias_loop_margin``.
   * - R16
     - ``startup_common_mode`` started with ``uic``, so the bias hold forced the ring first, and a core with
       the detector's output tied low passed. The mirror state was not detected, the hold ended itself
       about 1 ns after firing, and HOLDB lagged HOLD by an inverter.
     - serious
     - Equality detector (NAND and NOR) on LOIP and LOIN into a limited filter, a Schmitt trigger that holds
       while the filter discharges across its hysteresis, and HOLD and HOLDB from one node through matched
       paths. See the guard's review below.
     - ``startup_cm`` with the bias settled and no ``uic``, both stuck states, codes 0 and 127, every corner:
       ``startup_stuck``, ``startup_stuck_swing``, ``guard_hold``, ``guard_quiet``, ``guard_skew``; the
       planted fault ``common_mode_tied_low`` fails ``startup_stuck_swing``.
   * - R17
     - Code 127 reached 1100.8 MHz at ss_cold on the schematic, with no margin for the drawn core's wiring.
     - minor
     - Mirror ratio 8, heads and tails resized for the drawn floorplan, the guard's load moved off the ring
       nodes, and the DAC's offset cut to 32.5 uA so that code 0 stays below 0.80 GHz at ff_hot.
     - ``bottom_code_budget`` and ``top_code_budget`` on the extracted core. The top budget was missed at
       ss_cold by the first three layouts, and the leaner ring of R22 meets it (design notes, Layout).
   * - R18
     - ``dac_dc`` loaded the DAC with a stand-in 4/1 diode, not the core's 3.6/0.25 one.
     - minor
     - The bench loads the DAC with ``whelo_core_bias``, the core's own diode and head line.
     - ``dac_dc`` and its rows.
   * - R19
     - Each LO output is above VDD/2 for about 56% of a period, so LOIP and LOIN overlap high for about 6%.
     - minor
     - None in the circuit. The duty cycle is to be stated in the datasheet.
     - Not built yet (the datasheet is listed in ``signoff/pending``).
   * - R20
     - Code 127 reads 1008.5 MHz at ss_cold on nominal devices, and 3 of 20 mismatch samples of another draw
       stay below 1.00 GHz, so the calibration ends in RANGE_ERROR on about one slow die in seven.
     - serious
     - The leaner ring of R22, with the 1.10 GHz budget at code 127 kept.
     - ``range_top_mismatch`` (every one of 20 samples at code 127 and ss_cold at least 1.00 GHz) and
       ``range_top_3sigma`` (their mean less 3 sigma) from the ``range_end`` bench, and ``top_code_budget``.
   * - R21
     - The extracted core is the same netlist at every corner, so no run sees the kit's wiring spread, while
       each femtofarad on a ring node costs about 4% of frequency.
     - serious
     - The ``wiring`` bench scales every extracted capacitor of the core by the kit's largest ratio of
       maximum to nominal wiring capacitance (1.212) or smallest of minimum to nominal (0.834), read from the
       kit's OpenRCX rules. The datasheet says what the corners vary.
     - ``range_top_wiring`` (code 127 at ss_cold with the maximum wiring); ``make wiring`` records code 0 and
       the largest step at ff_hot with the minimum in ``runs/wiring.txt``.
   * - R22
     - The core draws 1.88 mA at its 1.00 GHz current against 1.4 mA and the top of the range stops near
       1.04 GHz at ss_cold, both from switched capacitance: dummy buffers on stages 2 and 4, and the two
       tracks of each stage 1 um apart.
     - serious
     - Capacitance budget of every ring node, dummies removed, tracks 1.8 um apart, 10 um PMOS switches (design
       notes, Layout and Core).
     - ``top_code_budget``, ``active_power_budget`` (3.4 mW at tt), ``core_lag``, ``lo_quadrature`` and
       ``iq_mean``. The core current budget is held by ``core_ring`` of the design benches, and is listed in
       ``signoff/pending`` while it is missed.
   * - R23
     - The frequency at the 1.00 GHz code spreads by 3.2 to 4.5% under mismatch, mostly from the bias's
       nbias mirror in weak inversion and the core's single-finger reference devices.
     - moderate
     - nbias mirror in strong inversion in 1.5 x 3.5 um fingers with a common-gate IREF input, and the core's
       ITAIL diode, head copy and tails in 3.6 x 0.35 um fingers.
     - ``itail_spread`` (ITAIL at code 0 over 20 samples, at most 2.5% sigma over mean) and
       ``frequency_spread`` (the LO over the 20 ``iq`` samples, at most 2.5%).
   * - R24
     - ``dco`` read each code 6 ns after its step while the ring settles with a time constant of about 5 ns,
       and the measurement's staircase test stepped its frequency at once, so the steps were read short.
     - serious
     - ``dco`` reads each code from 22 ns, four time constants of the slowest step (``code_settle`` of the
       design benches), in four runs side by side.
     - ``code_step``, ``model_agreement``, and the measurement tests with an exponential staircase, which
       fail when the read starts too early.
   * - R25
     - The guard's filter stayed quiet while running on nominal devices only, and a trial on the schematic
       core with 10 samples reached 0.214 VDD.
     - moderate
     - None in the circuit while the row holds.
     - ``guard_quiet_mismatch`` (``guard_quiet`` bench, drawn core at code 0's current at ff_hot, 20 samples,
       filter at most 0.3 VDD).
   * - R30
     - The I/Q sigma of another draw sits at its 1.1 degree budget at tt, and reaches 1.30 degrees at ss_cold
       and code 127.
     - minor
     - The leaner ring keeps the half-ring rotation, so each stage loads like its twin.
     - ``iq_error`` and ``iq_sigma`` at tt, and ``iq_error_slow`` (mean plus and minus 3 sigma within 5
       degrees over the 20 ``range_end`` samples at ss_cold and code 127).
   * - R31
     - At ss_cold's 1.00 GHz code the LO buffers' HVT input PMOS had little overdrive; one draw of 20 samples
       read -5.72 to 5.52 degrees.
     - serious
     - Standard-Vt input PMOS, 1.26 um NMOS.
     - ``iq_error_1ghz_ss_cold`` (100 samples), ``iq_error_1ghz_ff_hot``.
   * - R35
     - ``make lo`` in a fresh clone printed every figure and then ended in an error on the listed
       ``active_power_budget``.
     - moderate
     - ``make lo`` ends with status 0 when the macro ran and every missed row is listed.
     - ``tests/listed_misses.test``, and ``make lo`` in a fresh clone with an empty HOME.

Cases R26 to R29, R33, R34 and R37 to R40 of the plan's review are not built yet, and each stands in
``signoff/pending`` with what is missing. R32 stands there as ``frequency_spread_draws`` and R36 as
``ci_time``. The repair of R31 takes the route of R41, gate overdrive rather than area, and the same sign-off
run judges it against ``top_code_budget``, ``range_top_wiring`` and ``active_power``.

Start-up guard
--------------

The guard of R16 adds a filtered detector and hold logic to the core, which the plan did not have, so it was
read and run on its own in this project. The netlists of ``whelo_core_commonmode`` and ``whelo_core_hold``
were read in full against the architecture's paragraph on the guard, and the cases below were run. The decks
of the last two cases were scratch decks and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - What was found
     - Covered by
   * - Stuck with stage 1 both high, and both low, bias settled, codes 0 and 127, every corner
     - The detector's NAND sees both high and its NOR both low, and either state charges the filter; the
       ring restarts in the fundamental mode in all 12 cases.
     - ``startup_stuck`` and ``startup_stuck_swing``
   * - Hold ended by its own forcing
     - Forcing makes LOIP and LOIN differ, so the filter discharges, but the Schmitt trigger keeps the hold
       until the filter falls below about 0.3 VDD.
     - ``guard_hold`` (at least 1 ns)
   * - HOLD and HOLDB skew
     - Both lines come from one node, HOLD through an inverter and HOLDB through a pass gate of the same
       delay, each into a driver sized for its drawn line.
     - ``guard_skew`` (within 85 ps, under one stage delay)
   * - False firing while running, from the 56% duty cycle (R19)
     - LOIP and LOIN are both high for about 6% of each period, which charges the filter a little on every
       cycle; the limiters make the discharge win.
     - ``guard_quiet`` (filter at most 0.3 VDD, against about 0.7 VDD to fire)
   * - Twice the LO load, ff_hot and ss_cold, codes 0 and 127, one stuck state
     - The filter stayed at 0.006 VDD or less while running, the ring restarted, and the hold lines were
       within 66 ps.
     - Run once on the extracted core, not kept as a row
   * - Mismatch, ff_hot, 10 samples (seed 11), schematic core
     - The filter peaked at 0.214 VDD while running. One sample hung in ngspice's transient operating point
       while HOLD and HOLDB were set by ``.ic``, which ``startup_cm`` no longer does.
     - Run once, not kept as a row
