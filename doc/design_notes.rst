Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures name the bench
and corner that made them.

Bias and DAC
------------

The bias turns the 20 uA at IREF into nbias. ``Mpass_p``, a PMOS whose gate is PD, passes the reference into
the diode ``Mdiode_n`` as a common-gate stage, so the pin sits one VSG above VSS (1.00 to 1.10 V over the
corners) and its 1 pF stays off nbias. ``Mdiode_n`` is eight 1.5 x 3.5 um fingers of 2.5 uA, in strong
inversion (gm/Id of 8.6 /V at tt), and ``Msink_ref``, four such fingers, copies 10 uA through the low-Vt
cascode ``Mcascode_ref`` into the loop around ``Mref`` described below. The cascode's gate comes from a stack
of one nbias finger (``Mstack_bottom``) and one low-Vt finger at the cascode's density (``Mstack_top``), fed by
``Maux`` and ``Mstart``. The follower sinks on nbias (``Msink_follow_ref`` and ``Msink_follow``, 18 and 90 uA
at tt) use shorter 2.5 x 1.4 um fingers, because only their 1:5 ratio matters.

The DAC's unit sources are 1.5 x 10 um PMOS fingers at 0.5 uA, in strong inversion, and every bit steers its
current either into ITAIL or into VSS, so a unit never leaves saturation. Their 11 pF gate line VBP is driven by
an NMOS follower. A replica follower drives the gate of ``Mref``, eight 1.5 x 4.15 um fingers whose drain current
a loop holds at the 10 uA of a cascoded copy of IREF, and the offset source is 26 fingers of the same size, so
ITAIL at code 0 is 3.25 times that current, 32.5 uA. In PD every gate line and loop node is clamped to VSS and every
switch is open, so the units hold their drains at VDD.

**DAC not monotonic under mismatch.** With 1 x 1 um units at 0.5 uA (moderate inversion) one unit varied by
about 8%, and the 63 to 64 carry, which sums 127 units' errors, ranged from -1.97 to +2.61 LSB with a sigma of
1.12 LSB (``dac_dc``, tt, seeds 1 to 20, loaded by the core's diode). In strong inversion the current spread of
a unit falls as 1/L at a given current, whatever its width, so the units are now 10 um long. One finger varies
by 1.0% (300 instances at tt), and the same carry reads 0.74 to 1.23 LSB with a sigma of 0.12 LSB (seeds 1 to
20), and has a sigma of 0.10 LSB over 300 samples of another draw. The rows ``dac_carry15`` to
``dac_carry63_3sigma`` hold every sample positive and the mean plus 3 sigma at 1.5 LSB or less. The larger runs
are in ``runs/dac_mismatch.md``.

**A long unit cannot drive its own gate line.** A 1 x 8 um finger at 0.5 uA has 44 fF of gate and a gm of
2.7 uS (one finger, tt), a time constant of 16 ns that no diode of such fingers can beat, while VBP must settle
to about 1 mV within 60 ns. The line is therefore driven by a follower, and a loop around ``Mref`` sets it.

**Loop too slow with a long reference.** With ``Mref`` at the units' own 10 um, the loop's phase margin was
21 degrees with 100 fF on its node (``dac_dc`` deck at tt, code 64, double injection at ``Mref``'s gate), and the
transient oscillated without that capacitor. Ten such fingers at 5 uA have a transit frequency of only about
5 MHz, below the loop's unity gain. ``Mref`` and the offset source use 4.15 um fingers, which carry 1.25 uA at
the unit's VSG. Their current against a unit's stays within 1.2% at the three corners and at ss, 70 C and ff,
0 C (one finger of each, 0.85 V on the drain). A follower pair at 0.15 um length left no phase margin at
ss_cold, and ``bias_wake`` never settled there, so the followers are 0.5 um long.

**Sink copy 7.7% high.** The loop's 5 uA sink had its drain at the loop node, 0.6 V above the IREF diode's drain,
and carried 7.7% more than its share (operating point at tt), which put ITAIL at code 0 at 43.2 uA. The sink is
now cascoded, and the cascode's gate comes from a two-diode stack at the densities of the cascode and of
``Mdiode_n``, so the sink's drain sits within 60 mV of nbias at every corner (``bias_wake``, PD low), which
leaves the sink less than 1% high. With the strong-inversion fingers the stack's one nbias finger carries up to 4.4 uA at
ff_hot, the sink's drain sits 0.10 V above nbias there, and the copy is 0.7% high (operating point of
commit a9bea37).

**Off bits in triode slowed VBP.** With bits switched only at the drain, an off bit's units sat in triode with
their drains open, and their channel charge hung on VBP through the channels' own resistance. At code 60, VBP
crept by 4 mV over 40 ns after the loop node had settled (``bias_wake``, ss_cold), and at code 127, with no bit
off, VBP followed the loop node within 0.5 mV. Every bit now has a dump switch to VSS, and every code change of
``dac_dc`` at ss_cold settles to within 0.1 uA in 4.3 ns or less.

**Loop node pulled to VSS at wake.** At release the 1 pF IREF pin's charge lifts nbias by about 90 mV for
10 ns, the sink takes several times its current, and the loop node fell back to 0.08 V before it could climb
(``bias_wake``, ss_cold). ``Mfloor``, an NMOS from VDD gated by the cascode bias, holds that node above about
0.65 V at wake and is off once the loop has settled. ``bias_wake`` went from 51.0 to 45.7 ns at ss_cold with it.

**Stalled start on a fast supply ramp.** The cascode bias first came from ``Maux`` alone, whose gate is VBP. On
a 100 ps supply ramp with PD low and every node at 0 V, the DAC's gate capacitance carried VBP up to 1.73 V with
VDD, so ``Maux`` was off, the cascode and the 10 uA sink stayed off, and VBP stayed near 0.87 V with the units
almost off. The ring had not started after 250 ns (fast ramp of the former ``startup_ramps``, now ``startup_ramp_fast``, tt and ss_cold). A 1.5 x 20 um
``Mstart`` with its gate at nbias left only 1.4 nA in the stack at ss_cold, and the fast ramp still stalled
there. With its gate at VSS it feeds the stack 0.45 to 2.0 uA over the corners, whatever VBP does, and both ramps
start in the fundamental mode at every corner.

**Negative CLM parameter at 1 um finger width.** The kit's PMOS bin for lengths of 8 to 20 um gives
``pclm = 0.221 - 0.216/W`` (W in um), which is negative at ss for a 1 um finger. The ``ng_nomodcheck`` setting of
the sign-off runs hides the error, and the loop-gain run of ``bias_wake``, which checks the models, stopped on
it, and so did a 0.42 um ``Mstart``. Every PMOS in that bin is now 1.5 um a finger, where pclm is 0.07 at ss.

**IREF switch too slow to wake.** With a 4 um NMOS as the series IREF switch, ITAIL took 139 ns to settle at
ss_cold (``bias_wake``). In PD the 1 pF pin floats to VDD, and at release the NMOS, with its gate at 1.62 V and
its source near 0.7 V, only works as a weak source follower, so the pin's charge drained over about 60 ns. We
widened the NMOS to 20 um and put a PMOS in parallel, gated by PD, which conducts while the pin is near VDD.
``bias_wake`` then read 34.5 ns at ss_cold, with the first DAC. Both switches have since given way to the PMOS alone (see the
strong-inversion notes below).

**Short PMOS leak at ff_hot.** A 0.15 um PMOS leaks about 29 nA per um at ff_hot, which put the bias and DAC's
PD current at 0.23 uA, and off DAC switches of that length would leak a large part of an LSB into ITAIL. Every
PMOS in these two cells is 0.25 um or longer. With the core's ITAIL diode and head line in the bench, the PD
current is 0.54 nA (``bias_wake``, ff_hot).

**Finger width picks the model bin.** The kit's model bins follow the finger width only in ngspice's ``hsa``
mode, which signoff sets. Without it a 4 um, 4-finger PMOS at ss and 0 C fell into a bin with negative mobility
and the run stopped. In ``hsa`` mode 4 fingers give exactly 4.00 times one finger, while one 4 um finger gives
about 2.1 times, so every DAC bit, ``Mref`` and the offset source are built from equal 1.5 um fingers, and every
NMOS copy of IREF from equal 1.5 x 3.5 um fingers. A bare ngspice run of these cells must set ``ngbehavior=hsa``.

**Code 0 too fast at ff_hot.** With a 40 uA offset, code 0 gave 913 MHz at ff_hot on the extracted core
(``dco``, ``.ci/run`` of commit eab27fd) against the 0.80 GHz budget, which keeps the first steps near 10 MHz.
The offset is now 32.5 uA, and ``dco`` on the extracted core with the DAC of commit ba7ff34 gives 777 MHz at
code 0 at ff_hot, with a largest step of 9.7 MHz. Code 127 then carries 96 uA and gives 1012.9 MHz at
ss_cold, and 1008.5 MHz once the forcers had grown (``.ci/run`` of commit 3a27248), 0.85% above
``range_high``. A larger LSB would buy little there, because the drawn ring stops rising
near 1.04 GHz at ss_cold (see Layout), and it would push the steps at ff_hot above 10 MHz.

**ITAIL spread from a weak-inversion mirror.** The first nbias mirror was built from 3.75 x 0.5 um fingers at
2.5 uA, in weak inversion (gm/Id of 20 /V), and ITAIL at code 0 had a sigma of 2.84% of its mean over the 20
samples of the sign-off draw. The kit's mismatch is a threshold shift of 3.36 mV um over the root of the gate
area, so a copy's current spread is gm/Id times the threshold spread of the pair. In a scratch copy of the
``dac_dc`` deck that stops at code 0 (40 samples at tt), ``Msink_ref``'s current over IREF varied by 3.28%,
ITAIL over ``Msink_ref``'s current by 0.93%, and the bench reference's own output by 1.33%. The mirror fingers
are now 1.5 x 3.5 um (gm/Id of 8.6 /V), and the same scratch run gives 0.89% for ``Msink_ref`` over IREF and
1.02% for ITAIL over ``Msink_ref``. ITAIL's sigma over its mean (``dac_dc``, summarised by
``bench/post/dac_mismatch.tcl``, the sign-off draw being seeds 1 to 20 and the other draw at tt):

=====================================  ==========  ================  ================
Draw                                   Code        Commit df80a58    Commit a9bea37
=====================================  ==========  ================  ================
sign-off, 20 samples, tt               0           2.84%             1.89%
sign-off, 20 samples, tt               127         2.81%             1.86%
sign-off, 20 samples, ss_cold          0           2.98%             1.92%
sign-off, 20 samples, ss_cold          127         2.97%             1.91%
sign-off, 20 samples, ff_hot           0           2.61%             1.78%
sign-off, 20 samples, ff_hot           127         2.56%             1.74%
``--seed 5000``, 40 samples, tt        0           4.11%             1.99%
``--seed 5000``, 40 samples, tt        127         4.14%             1.95%
=====================================  ==========  ================  ================

The rest of the spread now comes from the bench reference and from the followers. Their offset moves VBP
against ``vbp_ref`` by 1.7 mV (sigma, same scratch run), and the DAC's units turn each millivolt into about
0.6% of ITAIL. The follower sinks add to that offset when their 1:5 ratio is off, so they keep 42 um2 of gate
in 1.4 um long fingers. With 0.75 um fingers (13.5 um2) the ratio varied by 3.4% and ITAIL over
``Msink_ref``'s current by 1.65%.

**A strong-inversion diode could not absorb the pin.** The first strong-inversion mirror (1.5 x 4.5 um
fingers, gm/Id of 7.5 /V, 97.5 um2 of follower sinks in 2.5 um long fingers) took 82.3 ns to wake at ss_cold
(``bias_wake``, trial schematics that were not committed). nbias had risen to 0.82 V, so the 20 um NMOS pass switch was left with
0.8 V of gate drive against a threshold of 0.88 V. It carried 14 uA as a current source set by nbias, and
the pin, at 1.1 V, drifted for 100 ns. A low-Vt NMOS pass cured the drift but then put the pin's 1 pF on nbias.
In PD the pin floats to VDD, and at release its charge (about 0.8 pC at ss_cold and 1 pC at ff_hot) lifted
nbias by 80 mV. The diode's gm is a third of what it was in weak inversion, so nbias and the pin settled with
a time constant of about 16 ns, and ``bias_wake`` read 100.1 ns. The NMOS pass and its PD inverter are gone.
``Mpass_p`` alone, widened to 40 x 0.25 um, now passes IREF as a common-gate stage, which keeps the pin's
capacitance off nbias. That gave 47.0, 53.0 and 59.6 ns at ss_cold, tt and ff_hot (``bias_wake``, trial schematic). At ff_hot, with a 1.98 V
supply, the pin's charge still overshoots nbias by 0.27 V, and the tail that follows is set by nbias's own
capacitance over the diode's gm, so the mirror fingers were shortened to 3.5 um and the follower sinks to
1.4 um, which brought nbias from 185 to 110 um2 of gate (114 um2 in the weak-inversion design). The table
gives the wake and the loop's phase margin (``bias_wake``):

=======  ====================  ====================
Corner   Commit df80a58        Commit a9bea37
=======  ====================  ====================
tt       41.0 ns, 53.3 deg      36.4 ns, 51.8 deg
ss_cold  48.4 ns, 52.6 deg      37.7 ns, 51.7 deg
ff_hot   42.3 ns, 52.3 deg      42.7 ns, 50.6 deg
=======  ====================  ====================

At the supply crossings the new bias wakes in 30.5 ns with 52.9 degrees at ss_cold and 1.98 V, and in 43.8 ns
with 51.0 degrees at ff_hot and 1.62 V (``bias_wake`` with ``--at vdd``, commit e6f2eaf).

**Cascode bias out of headroom.** A strong-inversion nbias sits 0.13 V higher at ss_cold (0.80 V), and with
standard-Vt cascodes the cascode bias would have reached about 1.6 V, at the 1.62 V supply, leaving ``Maux``
nothing. ``Mcascode_ref`` and ``Mstack_top`` are low-Vt now, and the cascode bias is 1.47 V at ss_cold
(1.46 V before).

**Less headroom for the reference.** The pin now sits one PMOS VSG above VSS, at 1.06, 1.10 and 1.00 V at tt,
ss_cold and ff_hot (0.63 to 0.67 V before), so the bench reference's output PMOS keeps 0.52 V at ss_cold
against its 0.45 V saturation voltage. Its output falls to 19.69 and 19.39 uA at tt and ss_cold (19.90 and
19.81 uA before), and ITAIL at code 0 with it, to 32.19 uA at tt (operating points of the scratch
``dac_dc`` copy). A reference that drives IREF must keep its current up to 1.1 V on the pin. On a supply ramp from 0 V the
20 uA must first charge the pin to one VSG before any current reaches nbias, so on the 100 ps ramp the ring
starts about 160 ns (tt) and 185 ns (ss_cold) after the ramp, some 25 ns later than before
(``startup_ramp_fast`` with a 220 ns run, commit 4c6ef66). PD release is not slowed, because the pin waits at
VDD in PD.

**Code 0 too fast again with the leaner ring.** The leaner ring of commit 1a74df5 (see Layout) put code 0 at
809.3 MHz at ff_hot in the whole macro (``range_end``, with the bias of commit df80a58). The offset source is
now 25 fingers, 31.25 uA, and ``dco`` at ff_hot gives 769.7 MHz at code 0, 1658.4 MHz at code 127 and a
largest step of 11.2 MHz (code 6), while code 127 gives 1122.8 MHz at ss_cold (``range_end``), all on commit
fe2745c. ITAIL at code 0 then reads about 30.2 uA at ss_cold, inside the 29.25 uA floor of ``dac_code0``.

**Trapezoidal ringing on a current meter.** The trapezoidal method made the 0 V meter's current ring by
0.37 uA, which looked like a 1% tail on ITAIL and lengthened the wake figure. The bias and DAC benches use Gear
integration.

Divider
-------

**NOR clock gate too slow.** The first input stage gated CK with a NOR, whose two series PMOS drove the four
clock gates of the first TSPC stage. The internal clock peaked at only 1.26 V, and the divider failed above
1.6 GHz at ss_cold (``div16``). A NAND with PDB followed by an inverter drives the stage now, which also keeps
the load on CK small.

**PD leakage from standard-Vt PMOS.** Standard-Vt PMOS devices that are off in PD leak about 48 nA per um at
ff_hot, which put the divider at 148 nA in PD. Those devices (the input inverters, the PD inverter and the last
output stage) are HVT now, and the divider draws 8 nA in PD at ff_hot.

**HVT in the TSPC stage.** An HVT device as the TSPC output PMOS cut the ss_cold limit to 1.75 GHz, below the
1.8 GHz that the ring reaches there. That device stays standard Vt.

**Paired cycles in a trig/targ measure.** A TRIG/TARG pair with one ``from`` time paired the wrong cycles in
the divider's load-skew check and gave a negative delay. Each crossing is now found on its own, starting from
the one before.

Core
----

**Frequency range too narrow.** The first core (1 um NMOS and 2 um PMOS switches, 0.15 um heads) gave
955 MHz at ss_cold and 103.5 uA, and 767 MHz at ff_hot and 40 uA (``core_ring``). The starved current did not
set the delay, and the short PMOS heads lost current to DIBL at low drain voltage. The switches are larger now,
the heads are 0.3 um long and the mirror ratio is 3.58, which gives 605 to 1125 MHz at ss_cold and 634 to
1393 MHz at ff_hot.

**Bias detector held the ring for ever at ff_hot.** The detector's single 0.45 um NMOS copy of the tail line
carried up to 2.3 times its share (narrow-width effect), so its output sat at 0.78 V and HOLD never fell. It is
two 0.9 um devices in series now.

**Core PD current of 0.61 uA at ff_hot.** Standard-Vt 0.15 um PMOS devices in the buffers and the hold logic
leak 29 nA per um there. The hold logic and the buffers' 7 um output PMOS are HVT now. The buffers' 1.68 um
input PMOS is standard-Vt again, for the I/Q spread (see Margin rows), and the macro draws 0.117 uA in PD at
ff_hot (``pd`` on the tree of commit c20476a).

**Forcing lost at ss_cold.** A 3 um PMOS forcer lost against stage 1's main tail while the head line was still
rising, so I- fell to 0.34 V and stage 1 left the forced state common-mode. Stages 1 and 3 then got 8 um PMOS
and 2 um NMOS forcers, since cut back (see the guard's load on the ring below).

**LO high level at 85% of VDD.** With a 5 um HVT output PMOS the LO reached only 85% of VDD at ff process,
1.62 V and 1.34 GHz. The output PMOS is 7 um.

**Common-mode lock on a slow ramp.** On a 10 us supply ramp at ff_hot the bias detector released the ring at
VDD of about 0.95 V, where it cannot run, and the ring settled into the stable common-mode state (differential
swing of 4e-15 V in ``core_start``). The same state also survived with the bias fully up, which no bias
detector can undo. A filtered common-mode detector on stage 1 now forces the ring too, and both cases start
in the fundamental mode.

**A start bench blind to the fault.** ``.ic`` on a supply that starts at 0 V does not set up the common-mode
state, so the ramp cases passed even with the hold removed. ``core_start`` and the macro bench ``startup_cm``
start the ring nodes common-mode with the supply already up.

**Guard blind to the mirror state and ended by its own forcing.** The first guard was a NAND on stage 1 into a
slow inverter, so it saw stage 1 with both outputs high but not the mirror state with both low. Forcing stage 1
removed the NAND's input, so the hold ended about 1 ns after it fired, and HOLDB followed HOLD through an
inverter, so the NMOS forcers acted first and could carry the ring into the mirror state. ``startup_cm`` did
not show any of this, because it started with ``uic`` and every hold node at 0 V, and the bias hold forced the
ring before the detector could move. A core with COMMON tied low passed it.

The guard now works in three parts. An equality detector (a NAND and a NOR on LOIP and LOIN) charges a filter
node through current limiters while both outputs sit at one level, and discharges it while they differ. A
Schmitt trigger on the filter node fires at about 0.7 VDD and lets go at about 0.3 VDD, so the hold lasts while
the filter discharges across the hysteresis. HOLD and HOLDB are driven from one node, with a pass gate in the
HOLDB path that matches the inverter in front of HOLD's driver. Stage 3's LO outputs carry an identical dummy
detector. ``startup_cm`` now solves its operating point with the ring in either stuck state and the filter and
hold lines at their running levels, without ``uic``, so only the guard can restart the ring. With the planted
fault ``common_mode_tied_low`` the LO swing stays at 0 (row ``startup_stuck_swing``, ff_hot).

The guard's timing on the extracted core from ``startup_cm`` (nominal devices, ``.ci/run`` of commit
3a27248). Each figure is the worst of codes 0 and 127 and both stuck states: the latest firing, the shortest
hold, the largest skew of each sign and the highest filter peak.

=======  ===========  =========  ===============================  =========================
Corner   Fires after  Holds for  HOLDB behind HOLD, fire/release  Filter peak while running
=======  ===========  =========  ===============================  =========================
tt       9.10 ns      7.89 ns    -59 ps / -13 ps                  0.002 VDD
ss_cold  14.95 ns     11.95 ns   -24 ps / -80 ps                  0.002 VDD
ff_hot   6.46 ns      6.07 ns    -68 ps / 27 ps                   0.013 VDD
=======  ===========  =========  ===============================  =========================

On the schematic with estimated loads the guard had fired after 2.9 to 6.2 ns and held for 2.4 to 4.3 ns.
The drawn core fires and holds later, within what the rows allow, and the cause was not traced.

**Limiter charge dumped into the filter.** In a trial of the core alone with minimum switches next to the
filter node and long limiters at the rails, the channel of a 0.42 x 16 um NMOS limiter, held near 0 V, pulled
the filter from 1.46 V to about 0.6 V the moment the ring was forced, and the hold lasted 0.8 ns at ff_hot.
With the long devices as the NAND itself, the on NMOS next to the filter added its channel to the filter in one
polarity only, and the both-low state fired 1.5 ns after the both-high state at tt. The limiters now sit next to
the filter node with the switches on the rails. A short equal pulse then passes no more than a limiter's
saturation current, the limiters' own gate capacitance serves as the filter capacitor, and the two states fire
within 0.13 ns of each other (``startup_cm``, every corner).

**Guard load on the ring nodes.** The 8 um and 2 um forcers and the old detector added about 6% to the charge
on the stage 1 and 3 nodes, while code 127 at ss_cold had almost no margin (review case R17). A NAND and a NOR
on the ring nodes themselves added 3.0 fC a node at tt, more than smaller forcers saved, and in a trial of the
core alone at ss_cold and ITAIL = 103.5 uA the ring reached 1118 MHz. The detectors read the LO outputs now and
the same trial gave 1154 MHz. A sweep of the ring with its hold lines tied on at ss_cold and ITAIL = 125 uA,
the DAC's top code with about 20% to spare, set the forcers. 6 um of PMOS keeps I- at 0.73 VDD with the head
line off (5 um lets it fall to 0.61 VDD), and 1.3 um of NMOS kept I+ at 0.14 VDD with the head line up. The
charge that the guard adds to each ring node over a full swing, with the ring node driven by a 100 ps ramp:

=======================  ==============  ==============
Ring node                Before, tt      Now, tt
=======================  ==============  ==============
stage1_p, stage3_p       3.9 fC          1.7 fC
stage1_n, stage3_n       6.4 fC          3.4 fC
stage2_p, stage4_p       0.8 fC          0.8 fC
stage2_n, stage4_n       0.6 fC          0.6 fC
=======================  ==============  ==============

The NMOS forcers on stages 1 and 3 have since grown from 1.3 to 2.0 um (see the next note), which the table
does not include. Each LO pin carries 3.0 fC of detector instead, against about 90 fC for its 50 fF load. The trials named in
these two notes were scratch decks and are not kept.

**Forcer lost on a slow, hot die.** The crossing of ss, 1.62 V and 70 C (the first ``make crossings``, on commit
d083812) left the ring stuck with stage 1 both high at code 127 in ``startup_cm``. The guard fired, but the
1.3 um NMOS forcer could not pull I+ down against stage 1's main head at 768 uA, so LOIP and LOIN stayed high
and the filter never discharged. Cold, the same NMOS had won at 125 uA. With 2.0 um on stages 1 and 3 the
same case restarts, fires after 13.4 ns and runs at 1019.9 MHz, and 2.6 um also restarts. The wider drain
costs 4.3 MHz at ss_cold and 96 uA (``core_ring``, 1019.0 against 1014.7 MHz on the extracted core), which
is why the forcer was not made wider still.

**Leaner ring fast at code 0.** Without the dummy buffers and with the tracks apart (see Layout), ``core_ring``
on the extracted core rose at every corner (commit 45057ff against df80a58):

=====================  ===========  ==========
Point                  df80a58      45057ff
=====================  ===========  ==========
ss_cold, 96 uA         1014.7 MHz   1121.0 MHz
tt, 52 uA              991.5 MHz    1113.4 MHz
ff_hot, 32.5 uA        762.1 MHz    873.0 MHz
idd_ma at tt, 52 uA    1.884 mA     1.743 mA
=====================  ===========  ==========

The top of the range now clears 1.10 GHz, but code 0 at ff_hot passed its 0.80 GHz budget. At ff_hot and
32.5 uA the ring is starved, so its frequency follows the tail current over the switched charge. At ss_cold
and 96 uA the PMOS switch limits the rise instead, because its source sits a head Vdsat below 1.62 V and its
threshold is near 1 V there. So a change helps the range only if it raises the second case more than the
first. Trials on scratch copies of commit 45057ff, each on its extracted core (``core_ring``):

==============================================================  ==============  ===============
Change from commit 45057ff                                      ss_cold, 96 uA  ff_hot, 32.5 uA
==============================================================  ==============  ===============
Latch 2/8 of the main pair (2 fingers, 1.5 um PMOS switch)      1162.7 MHz      1001.4 MHz
Mirror ratio 7                                                  1071.2 MHz
Latch 2/8, mirror ratio 7                                       1112.4 MHz
Latch 2/8, ratio 7, tails 0.35 um, heads 0.45 um                1116.1 MHz      943.4 MHz
PMOS switch 8.5 um                                              1143.5 MHz      828.1 MHz
PMOS switch 8.5 um, ratio 7, tails 0.35 um, heads 0.45 um       1093.6 MHz
PMOS switch 10 um, tails and NMOS references 0.35 um            1137.5 MHz      797.1 MHz
==============================================================  ==============  ===============

A weaker latch speeds the starved ring more than the switch-limited one, and a lower mirror ratio slows
both, so neither widens the range. The wider PMOS switch does, because its extra charge slows the starved
case. The last row is the design now, with its tails drawn in 7 um columns to fit their longer fingers
(commit 1a74df5), which gives 1135.9 and 795.1 MHz.

**Buffer input and forcers on stages 1 and 3.** Stages 1 and 3 carry more device load than stages 2 and 4,
which is the LO buffer's input and the larger forcers' drains (3.5 fF more while the buffer's input was 2.52 um
of gate, now 2.94 um). The forcers were set by the restart on a slow, hot die (see above), and the buffer's
input by the I/Q spread on a slow die (see Margin rows).

**Reference devices.** The ITAIL diode and the head copy set all sixteen tails and heads, and a single
3.6 x 0.25 um finger at 52 uA runs at a gm/Id of 11.0 per volt (tt). The diode, the head copy and every tail
are now 3.6 x 0.35 um fingers, so every mirror ratio stays exact, with 9.3 per volt and 1.26 um2 each. For
the same threshold spread per square root of area, that is 28% less current error (an estimate from the
operating points, not a mismatch run). The longer tails cost no range (the trial with 0.35 um tails and
0.45 um heads gave 1116.1 MHz against 1112.4 MHz without), and the tail line rose from 0.921 to 0.938 V at
ss_cold and 96 uA. At 0.5 um (gm/Id 7.8, half the error) the tail line would pass the DAC's 0.95 V there,
and eight such fingers do not fit a 7 um column. The head diode stays one 10.8 x 0.3 um finger, whose
3.24 um2 and gm/Id of 9.0 per volt already make it the better matched of the two references. Heads 0.45 um
long fit only seven fingers to a column, which would change the mirror ratio. A mismatch run of the new
references has not been made.

**Figures of the leaner ring.** Before is commit df80a58, after is commit 1a74df5, every figure on the
extracted core. The ring figures are ``core_ring`` at the corner's own supply, the lag is ``core_lag`` of
``signoff run signoff/whelo_core.toml``, and the area is that run's figure.

=============================  ======================  ======================
Figure                         Before                  After
=============================  ======================  ======================
f at ss_cold, 96 uA            1014.7 MHz              1135.9 MHz
f at ss_cold, 103.5 uA         1030.1 MHz              1155.9 MHz
f at ff_hot, 32.5 uA           762.1 MHz               795.1 MHz
f at tt, 52 uA                 991.5 MHz               1070.9 MHz
idd_ma at tt, 52 uA            1.884 mA                1.790 mA
core_lag, tt, ss_cold, ff_hot  89.86 to 89.87 deg      89.89, 89.89, 89.88 deg
Area                           11307 um2               11524 um2
=============================  ======================  ======================

The lag and the area before come from the ``.ci/run`` of commit 3a27248, whose core is the same. At the two
supply crossings that the ring rows name, commit 1a74df5 gives 829.5 MHz at ff, 1.62 V, 70 C and 32.5 uA
(``ring_code0_low_supply``, at most 950 MHz) and 1453.8 MHz at ss, 1.98 V, 0 C and 96 uA
(``ring_code127_high_supply``, at least 1100 MHz). The macro's own benches (``dco``, ``lo``, ``iq``,
``startup_cm``, ``stage_dc``) have not been run on this core.

**Supply current still over budget, and 52 uA no longer gives 1.00 GHz.** ``ring_current`` reads 1.790 mA at
tt and 52 uA against its 1.4 mA, and ``ring_centre`` (970 to 1030 MHz at the same point), met before at
991.5 MHz, now reads 1070.9 MHz. In a starved ring the supply current follows the head and tail currents
that the mirror ratio takes from ITAIL, not the switched charge, so a lighter ring runs faster at 52 uA
rather than drawing less there. The 1.00 GHz code moves down to about 48.5 uA at tt (an estimate with the
frequency in proportion to ITAIL), where the core draws less, but meeting 1.4 mA at 52 uA would take a
mirror ratio near 6, and ratio 7 already took the top of the range below 1.10 GHz at ss_cold (1071.2 and
1093.6 MHz above). Both rows stay missed. The centre current is a figure of the DAC's plan, which the
calibration covers, so the ring was not slowed to keep it.

The guard still restarts the leaner ring. ``core_start`` on the extracted core of commit 1a74df5 gives, for
its four cases (a 100 ps and a 10 us supply ramp, ITAIL after the supply, and a common-mode ring with supply
and bias up), Q behind I in degrees and the differential LO swing over the supply:

=======  ======  ======  ======  ======  ==============
Corner   Case 1  Case 2  Case 3  Case 4  Swing
=======  ======  ======  ======  ======  ==============
tt       89.89   90.00   89.90   89.90   1.019 to 1.021
ss_cold  89.90   89.40   89.90   89.90   1.023 to 1.025
ff_hot   89.89   89.62   89.89   89.89   1.012
=======  ======  ======  ======  ======  ==============

The tt run reached its time limit after case 2 (see Benches), so cases 3 and 4 at tt come from a scratch copy
of the deck that runs only those two. At ff_hot the first run was stopped after case 1 for the same reason,
and cases 2 to 4 come from a scratch copy of the deck that runs only them.

Benches
-------

**Simulation time step.** The first whole-macro runs used a 5 ps time step and took about 5.6 CPU minutes for
220 ns. Run time follows the number of steps, so the benches use 20 ps, which moved the frequency by 0.18% and
the I/Q lag by 0.003 degree against 5 ps in the same ``iq`` deck at tt, and KLU, which saved another 15%.

**The R1 stall is a DC effect.** With each latch wired to its node's main pair (the planted fault
``latch_shares_main_pair``), ``stage_dc`` read the rising node at 0.19 of VDD at tt against 0.96 for the
design, the stall that review finding R1 predicted, with the first core at 40 uA. The whole ring still runs,
because the latch's gate falls with the opposite node on every edge: ``lo`` at tt found 1000 MHz at code 86 in
place of 59, and code 127 gave 1186 MHz in place of 1313 MHz. So ``function_tt`` does not catch this slip,
and the fault is aimed at ``stage_rise``. With the present stage at 32.5 uA the fault reads 0.63 to 0.74 of
VDD over the three corners against 0.93 to 0.95 for the design (``stage_dc``, commit ba7ff34), so the stall
is milder but still fails the row's 0.75 at every corner.

**core_start timed out at tt.** With the machine shared by other simulations, ``core_start`` at tt on commit
1a74df5 had finished its first two cases (the 100 ps and the 10 us ramp) when it reached its 30 minutes, and
the same bench at ss_cold finished its four cases in 28 minutes. It now has 45 minutes.

**Start-up ramp bench shortened and split.** ``startup_ramps`` ran the fast and the slow supply ramp one
after the other with a 20 ps step, to 250 ns and 1200 ns, and read the lag over 190 to 250 ns and 1140 to
1200 ns. On the extracted core one run of it took 1338 s at tt and 1202 s at ss_cold (wall clock of
``signoff sim`` on the shared machine), most of it in the slow ramp. Its own waveforms show the ring starting about 135 ns (tt) and 160 ns (ss_cold)
after the fast ramp and settling within 30 ns, and on the slow ramp starting near 800 ns and settled 40 ns
after the ramp ends. The ramps are now two benches, ``startup_ramp_fast`` (to 250 ns, read from 220 ns) and
``startup_ramp_slow`` (to 1100 ns, read from 1070 ns), which CI can run side by side, and both use the 30 ps
step of the other benches on the extracted core. The fast ramp first stopped at 220 ns, but with the
common-gate input of the bias the ring starts about 25 ns later on that ramp (see Bias and DAC), and at ss_cold
it was still settling at 220 ns. The slow ramp keeps its 1 us, because what it tests is the
release of the bias detector and the guard while the supply rises slowly (see Core). On the bias of commit
df80a58 the lags compare as follows, each pair giving the old bench and then the new one (CPU time of
``signoff sim``, user and system, with other simulations sharing the machine):

=======  ==================  ==================  ========================  ========================
Corner   Fast lag (deg)      Slow lag (deg)      CPU, ``startup_ramps``    CPU, fast and slow bench
=======  ==================  ==================  ========================  ========================
tt       89.8715, 89.8727    89.8715, 89.8727    1059 s                    170 s, 609 s
ss_cold  89.8748, 89.8752    89.8747, 89.8753    1202 s (wall clock)       160 s, 554 s
=======  ==================  ==================  ========================  ========================

The 30 ps step reads the frequency 0.3% low (1116.85 against 1120.22 MHz at tt), as it does in ``dco``, and
moves the lag by at most 0.0012 degree, against rows that allow 45 to 135 degrees. The slow bench is now the
longest of the two, so the pair costs CI about 610 s of waiting at tt where the old bench cost 1059 s, and
779 s of CPU time in place of 1059 s.

With the bias of commit a9bea37 the two benches give the lags and CPU times below (commit 2c5cba3 for the
fast bench and 4c6ef66 for the slow one, whose deck has not changed since). The ``.ci/run`` of commit 4aa9595
had 89.869 to 89.875 degrees on both rows. At tt the fast bench reads 0.008 degree below the slow one,
because its ring started only 60 ns before the end of the run.

=======  ==============================  ==============================
Corner   ``startup_ramp_fast``           ``startup_ramp_slow``
=======  ==============================  ==============================
tt       89.8667 deg, 136 s              89.8748 deg, 602 s
ss_cold  89.8754 deg, 121 s              89.8751 deg, 515 s
ff_hot   89.8695 deg, 147 s              89.8691 deg, 580 s
=======  ==============================  ==============================

**Benches on the extracted core are slow.** The extracted core has about 740 capacitors, and ``dco`` with 15
ns a code and a 20 ps step took 24 minutes at tt. Every bench on the extracted core limits its step to 30 ps,
which moved the frequency by 0.18% against 20 ps at tt. ``iq`` stops at 110 ns and reads 80 to 110 ns,
and ``push`` reads 90 to 130 ns (the windows of ``lo`` are under Margin rows). In one ``iq`` sample at tt the
lag read over 50 to 80 ns agreed with a 160 to 220 ns window within 0.002 degree. ``pd`` limits its step to
100 ps, since the ring runs for only 90 ns before the long PD spell. ``dco`` now spends twice its former time
on the transistors (next note), so it runs its codes as four staircases of 32 codes, each from its own PD
release and in its own folder, which ngspice runs side by side. The bench keeps up to five runs going at once
(``WHELO_JOBS`` sets another count), and a run that fails stops the others.

**Code steps read before the ring had settled.** ``dco`` held each code for 12 ns and read it from 6 ns on.
The design bench ``code_settle`` (``bench/design.toml``) steps the code from 0 to 1 and back, from 63 to 64
and back and from 126 to 127 and back, 60 ns a step, and fits a time constant to the cycle-by-cycle frequency
from 3 ns after each single-bit step. The table gives those time constants and how far a 6 ns read falls
short of the frequency over the last 20 ns of the step, for the steps at code 0 (``signoff sim
bench/design.toml code_settle`` of commit 0825098).

=======  ==========  ===========  ===========  =============  =============  ============  =============
Corner   LSB step    0 to 1 (ns)  1 to 0 (ns)  126 to 127     127 to 126     Short at 6    Short at 22
         at code 0                             (ns)           (ns)           ns (MHz)      ns (MHz)
=======  ==========  ===========  ===========  =============  =============  ============  =============
tt       8.21 MHz    4.86         5.03         3.23           3.09           1.28, 1.19    0.08, 0.09
ss_cold  6.38 MHz    5.36         5.42         4.03           2.76           1.19, 1.19    0.07, 0.10
ff_hot   9.58 MHz    5.07         5.09         2.51           3.54           1.46, 1.56    0.11, 0.08
=======  ==========  ===========  ===========  =============  =============  ============  =============

A carry moves most of the way within 3 ns, after a first cycle some 30 MHz slow while the bits cross, and a 6
ns read of a carry fell 0.2 to 1.2 MHz short. The old read therefore lost 15 to 19% of every step at the
bottom of the range, where the steps are largest, so ``code_step`` read low and the carries read in low and
high pairs. The measurement's own staircase test changed frequency at once, so a measurement that ignored the
settle passed it. Each code now dwells 28 ns and is read from 22 ns, four of the slowest time constants (5.42
ns, 1 to 0 at ss_cold), where the shortfall is 0.07 to 0.11 MHz. The model changes frequency with the code at
once, so its own staircase keeps 12 ns a code. The measurement tests now include staircases that approach each
code exponentially with a 6 ns time constant. A read 28 ns after the step must find every code, and reads 4
and 6 ns after it must fall short by the amount that the lag gives.

The figures of ``dco`` before and after, each as before, after. Before, tt comes from ``signoff sim`` of
commit df80a58. ss_cold and ff_hot come from the ``.ci/run`` of commit 4aa9595, except the model's agreement
and its code, which come from the ``dco`` runs of commit 913638f (README, Model), and the codes of the largest
steps, from the ``.ci/run`` of commit 3a27248, whose steps are the same. After, every corner comes from
``signoff sim`` at the corner's own supply, of commit 9ae4b56 at tt, 23133ee at ss_cold and 0825098 at ff_hot,
whose benches differ from 9ae4b56 only in how the runs are scheduled.

=======  ================  ==================  ======================  ===========================
Corner   f_code0_mhz       f_code127_mhz       max_step_mhz (code)     model_error_pct (code)
=======  ================  ==================  ======================  ===========================
tt       722.30, 722.29    1314.20, 1314.33    8.12 (2), 8.14 (0)      0.21 (2), 0.071 (49)
ss_cold  626.13, 626.12    1008.5, 1008.66     6.35 (3), 6.34 (1)      0.16 (2), 0.054 (28)
ff_hot   773.47, 773.50    1527.7, 1527.97     9.43 (8), 9.46 (0)      0.34 (92), 0.21 (90)
=======  ================  ==================  ======================  ===========================

The largest step now lies at the bottom of the range (0 to 1 at tt and ff_hot, 1 to 2 at ss_cold), where
``code_settle`` finds the largest single-bit steps, and the model's largest difference from the transistors
fell to between 0.054% (ss_cold) and 0.21% (ff_hot). Code 0 and code 127 moved by less than 0.02%. Code 0 is
held from PD release in both benches, and the steps at the top of the range are small (2.1 MHz at tt) and
settle sooner, so the 0.5 to 0.6% by which code 127 read below the settled figure of ``lo`` (review finding
R24) does not come from the read's timing. Its cause was not traced.

**Run time of dco.** Both tt runs in the table below shared the 8 cores with six to eleven other
simulations, which made them about 1.8 times slower than on an idle machine (the old transistor sweep took
902 s at commit 913638f with three runs at once, and 1650 s here). The CPU time is the user and system time
of ``signoff sim`` and every process below it. The after run kept two ngspice runs at once
(``WHELO_JOBS=2``) beside another corner's run.

==================  ===========================  ==========================================
tt                  Before, commit df80a58       After, commit 9ae4b56
==================  ===========================  ==========================================
CPU time            24.2 min                     50.7 min
Block runs          178 s                        139 s
Transistors         1650 s, one run              808, 785, 748 and 748 s, four runs
Model               83 s                         63 s
Wall time           32.1 min                     29.2 min, two runs at once
==================  ===========================  ==========================================

The CPU time is 2.1 times the old one. With the default of five runs at once the wall time is set by the
longest staircase, 13.5 minutes under the same load and about 7.5 minutes on an idle machine by the factor
above. That idle figure is an estimate, and no run on an idle machine was made. At ss_cold the bench of commit
23133ee, with three runs at once, took 48.4 minutes of CPU time and 26.8 minutes of wall time. At ff_hot the
bench of commit 0825098, with two runs at once beside other work on the machine, took 47.9 and 24.3 minutes.
Its longest staircase took 12.0 minutes, so five runs at once would have finished in about 13 minutes under
that load.

**The time step pulls the ring at some codes.** The worst codes of ``model_agreement`` are codes whose ring
period lies close to a whole number of the 30 ps step limit. At ff_hot codes 90 and 91 both read 1388.88 MHz,
a period of exactly 24 steps, so the step from 90 to 91 reads 0.004 MHz and the model differs by 0.21% at code
90. Code 32 at ff_hot (32.0 steps, 0.20%) and codes 48 and 49 at tt (32.0 and 31.9 steps, 0.06 and 0.07%) come
next (``dco``, commits 0825098 and 9ae4b56). In the earlier ff_hot run (``.ci/run`` of commit 3a27248) codes
91 and 92 read 1389.18 and 1390.23 MHz, within 0.1% of 24 steps, which is the 4 MHz dip at code 92 that the
README's Model section notes. The rows keep a wide margin, so the step limit stays at 30 ps, and a smaller or
incommensurate limit was not tried.

**A finished run waited on an earlier one.** The first parallel bench let ngspice write its log itself, so the
pipe to the bench closed as soon as a run began, and the bench then sat in the pipe's close until that run
ended. A run that finished meanwhile went unseen, and no further run was launched (``dco`` at ss_cold, commit
23133ee, where the model's wake run waited some 12 minutes for the last staircase, and the tt run of commit
9ae4b56). ngspice now writes into the pipe, which the bench copies to the log, so the pipe ends with the run.
The figures do not depend on this, only the times.

Layout
------

The core is drawn by ``layout/whelo_core.tcl``, which Magic runs with the kit's device generators (``make
layout``). Every transistor is its own generator cell with its tap ring, so every device has a substrate or
n-well tap beside it, and a p+ ring runs round the ring oscillator. One cell holds half the ring: stage 1, its
output block (the I buffers, the large forcers and the common-mode detector), stage 2 and its small forcers.
The same cell is placed again turned by 180 degrees under the first, with a 4 um channel between them, so
stage 3 sits under stage 2 and stage 4 under stage 1. Stage 3 is loaded exactly like stage 1 and stage 4 like
stage 2, and the I and Q buffers are mirror images. Q lags I by 180 degrees times (td2 + td3) over the sum
of the four stage delays, which is 90 degrees whenever td1 = td3 and td2 = td4, so stages 2 and 4 need no
dummy buffers.

Each inverter is a column: tail on top, head, PMOS switch, then the ring tracks, and the NMOS switch at the
cell's edge. The P and N tracks run on m3 along the edges of a 3 um gap between the switch rows, 1.8 um
apart, so every gate and output link drops onto them over the same short distance, and each tail link
crosses the gap on m4. The tail and head lines run across all columns on m4 at the tails' and heads' gate
bars. Stage 2 reaches stage 3 by a straight hop at the right end and stage 4 reaches stage 1 by the crossed
hop at the left end, both on m4, with their two wires 1.4 um apart. HOLD and HOLDB run on m3 through the
channel, 2.4 um apart, where every forcer's gate lane ends. The hold logic and the core bias sit at the
right, below the channel, beside the supply straps. The guard logic (detector, hold logic and core bias) is
drawn by ``block`` as two rows of devices in the order listed, PMOS over NMOS, with a channel of m2 tracks
between them, and the script gives each net its track.

.. image:: whelo_core_layout.png
   :width: 90%

The extracted core is judged by its own configuration (``signoff/whelo_core.toml``, DRC with both decks and
LVS), and every locked transistor row of ``signoff/whelo.toml`` runs on it with capacitance only. Magic
extracts these loads (``signoff extract signoff/whelo_core.toml whelo_core`` on commit 1a74df5, every
capacitor of the net, the coupling to the complementary node included):

================================  ===============
Net                               Capacitance
================================  ===============
stage1_p, stage1_n                15.7, 16.0 fF
stage3_p, stage3_n                15.6, 16.0 fF
stage2_p, stage2_n                15.3, 14.6 fF
stage4_p, stage4_n                15.7, 14.4 fF
LOIP, LOIN (and LOQP, LOQN)       12.4, 13.2 fF
HOLD, HOLDB                       25.1, 29.6 fF
================================  ===============

**Wiring halves the ring's frequency.** The first drawn core put the four stages in a row of columns with
long vertical links. It ran at 661 MHz at 75 uA in ``core_lag`` at tt, against 1360 MHz for the same
extracted deck with its capacitors removed, and each ring node carried about 21 fF of wire. In the whole
macro (``dco``) code 127 gave 717 MHz at ss_cold, so 1.00 GHz lay above the DAC's range at every corner.
Each femtofarad on a ring node costs about 4% of frequency at tt.

**Range at ss_cold after drawing.** The budget of ``top_code_budget`` is 1.10 GHz at code 127 at every
corner. Three layouts were tried against it:

=====================================================  ============================================
Layout                                                 Code 127 or top current at ss_cold
=====================================================  ============================================
Stages in a row of columns, mirror ratio 3.58          717 MHz (``dco``)
Switch rows on the ring tracks, mirror ratio 6         939 MHz (``core_ring``, top current)
Tails on top, 10.8 um head fingers, mirror ratio 8     1039 MHz (``core_ring``, 104.5 uA)
No dummy buffers, tracks and hops apart                1121.0 MHz (``core_ring``, 96 uA)
As above, 10 um PMOS switches, 0.35 um tails           1135.9 MHz (``core_ring``, 96 uA)
=====================================================  ============================================

The third layout gives 1028 MHz at code 127 in ``dco`` at ss_cold (``.ci/run`` of commit eab27fd), and
1008.5 MHz with the 32.5 uA offset and the wider forcers (``.ci/run`` of commit 3a27248). More current does
not help there. The same ``core_ring`` bench gave 994 MHz at 130 uA and 1035 MHz at 160 uA, so at 1.62 V and
0 C on a slow die the ring's frequency stops rising at about 1.04 GHz, while the schematic with estimated
loads had reached 1100.8 MHz. Only smaller ring devices or a shorter
floorplan could move it. The fourth and fifth layouts do that (see the capacitance budget below and the
Core section), and reach the budget in ``core_ring`` at 96 uA (commits 45057ff and 1a74df5). The macro's
``dco`` at code 127, which ``top_code_budget`` reads, has not been run on them.

**Heads on one row shorted VDD to the head line.** With the 86.4 um heads drawn as one row of 10.8 um
fingers, the head gate bar fell on the VDD strap of the generator cell, and LVS reported VDD and the head
line merged. The VDD rail now runs a micron below the head strap and steps to it on m3.

**Hold lines skewed by their wiring.** Drawn into the channel, the two hold lines switched 325 ps apart at
release in ``startup_cm``, more than one stage delay. The drivers were resized for the drawn lines (2.4 and
1.4 um for the line drivers' PMOS and NMOS, 1.0 and 0.6 um for the split inverter), and the skew is now
within the 85 ps of ``guard_skew`` at every corner.

**A hop beside its own stage's output.** The straight hop from stage 2 to stage 3 first ran its P wire next to
the link of stage 2's own N output, while the crossed hop from stage 4 has no such neighbour. Stage 2 then
carried 0.7 fF more than stage 4, and ``core_lag`` read 90.35 degrees at tt. The two hop wires swap places
now.

**The planted layout fault.** ``crossover_outside`` draws the crossed hop outside the left supply straps, a
detour that DRC and LVS accept. Its extra wire on stage 4 and stage 1 moves ``core_lag`` to 87.39 to 87.54
degrees over the corners, against 89.88 to 89.89 for the design (``signoff run signoff/whelo_core.toml`` of
commit 1a74df5), and the row fails.

**Operating point hung on held hold lines.** With HOLD and HOLDB set by ``.ic`` in ``startup_cm``, one sample
of a mismatch trial at ff_hot stayed in ngspice's transient operating point for ever. The bench now sets only
the ring nodes, the filter node and the hold logic's own running node, and lets the hold lines follow.

**Capacitance budget of the ring nodes.** Each ring node carries three loads: the transistors on it, the wire
to every other net, and the coupling to the complementary node of its own stage. The two nodes of a stage
swing in anti-phase, so that coupling counts about twice, and the effective load is the device part plus the
wire plus twice the coupling. The wire and the coupling are the capacitors of the extracted netlist that the
benches simulate (the ``cells.spice`` of a ``signoff sim`` run on the extracted core, or ``signoff extract
signoff/whelo_core.toml whelo_core``). The device part comes from the same netlist's transistors: every
transistor with a terminal on the node was copied into a scratch deck, with the node driven by a 1 GHz AC
source and the other terminals held at a supply, their running bias or VDD/2, and the capacitance was read
from the source's imaginary current and averaged over nine DC levels from 0 to VDD at tt. It holds gate,
overlap and junction capacitance, but not the Miller doubling of the gate-drain overlaps. The scratch deck
is not kept. Before (extracted netlist of ``core_ring`` at tt, commit df80a58):

==================  =======  =====  ========  =========
Ring node           Devices  Wire   Coupling  Effective
==================  =======  =====  ========  =========
stage1_p, stage3_p  21.9 fF  12.3   2.94      40.1 fF
stage1_n, stage3_n  22.4 fF  12.6   2.94      41.0 fF
stage2_p            20.9 fF  13.1   4.21      42.4 fF
stage2_n            20.8 fF  12.7   4.21      41.9 fF
stage4_p            20.9 fF  13.7   4.27      43.1 fF
stage4_n            20.8 fF  12.4   4.27      41.7 fF
==================  =======  =====  ========  =========

The devices are half the load, and the wire a third. Stages 2 and 4 carried the dummy buffers' 2.5 um of
gate, and their coupling was the highest, because their hop wires ran 0.8 um apart over 16 um.

**Dummy buffers removed.** The dummy buffers of stages 2 and 4 only kept the stage delays equal, which the
half ring turned by 180 degrees already does. Without them stages 2 and 4 lost 2.4 fF of devices and 1.5 fF
of wire a node, and ``core_lag`` stays at 89.88 to 89.89 degrees over the corners (commit 1a74df5).

**Tracks apart.** The P and N tracks ran 1 um apart in the middle of the gap. They now run along its edges,
1.8 um apart, and each tail link crosses the gap on m4, so no m3 stands beside the tracks. The straight and
the crossed hop pairs went from 0.8 to 1.4 um apart. With the dummies gone too, the coupling fell from 2.94
to 2.36 fF on stage 1 and from 4.2 to 2.6 fF on stages 2 and 4 (commit 45057ff). The rest of it is in the latch columns, where the gate link of one
node runs beside the output link of the other, and in the devices' own straps. A VSS shield on m3 between
the tracks was tried and left out: it cut stage 1's coupling from 2.36 to 1.40 fF but added 2.0 fF of wire,
and the effective load rose from 38.9 to 39.0 fF.

**A hop beside the supply strap.** With the crossed hop's outer wire 0.35 um from the left VSS strap, stage 4
carried 0.9 fF more than stage 2, and ``core_ring`` read 89.67 degrees at ss_cold and 96 uA (a working copy
before commit 45057ff). The left straps moved out by 0.8 um, the two stages now differ by 0.1 fF, and the
same run reads 89.90 degrees.

**COMMON on the detector's rail exits.** With the half ring 6.4 um shorter, the COMMON line from the detector
fell 0.12 um from the detector's own VDD exit, and DRC reported m3 spacing (``signoff run``, commit 45057ff).
The COMMON column is now placed from the detector's right edge.

**Guard logic on written-out tracks.** The detector, the hold logic and the core bias were placed and wired
by a channel router that shared tracks between nets. The script now lists each net's track with the devices,
and the extracted netlist of the first version was the same as the router's.

The capacitance budget after these changes and those of the Core section (commit 1a74df5):

==================  =======  =====  ========  =========
Ring node           Devices  Wire   Coupling  Effective
==================  =======  =====  ========  =========
stage1_p, stage3_p  26.4 fF  13.3   2.38      44.4 fF
stage1_n, stage3_n  26.9 fF  13.6   2.38      45.3 fF
stage2_p            22.9 fF  12.7   2.63      40.9 fF
stage2_n            22.8 fF  12.0   2.63      40.1 fF
stage4_p            22.9 fF  13.1   2.70      41.4 fF
stage4_n            22.8 fF  11.7   2.70      39.9 fF
==================  =======  =====  ========  =========

The 10 um PMOS switches add 4.5 fF of devices and 1 fF of wire to every node, so stages 1 and 3 now carry
more than before, and stages 2 and 4 less. Before the switches grew (commit 45057ff) the effective loads
were 38.9 and 39.8 fF on stages 1 and 3 and 34.5 to 35.9 fF on stages 2 and 4.

Calibration logic and model
---------------------------

``whelo_cal`` and its benches are described in the calibration document (``doc/calibration.rst``). The
``cal`` bench runs it in Verilator through ngspice's ``d_cosim`` around the Verilog-A model, whose parameters
come from the block runs of the same corner, with CLK32 through a sky130hd buffer and DIV into one sky130hd
flip-flop's clock pin.

**Slow counter with ABC.** Yosys with ABC made the DIV counter's carry chain slow, with a minimum DIV period of
7.0 ns at the flow's slow corner. With ``SYNTH_ARGS = -noabc`` it is 4.3 ns, with 30 fewer cells
(``bench/flow.tcl``, commit e9f9f21).

**Tie cell beside a flip-flop.** The reset synchroniser's constant input became a ``conb_1`` placed against a
flip-flop, which can break the kit's npc.2 rule. ``flow/padding.tcl``, run before every legalisation step,
keeps it one site from its neighbours.

**Clock groups dropped the reset path.** A clock-group constraint between CLK32 and DIV would have dropped
every check between them, the asynchronous reset of the DIV counter included. The crossings are bounded to
8.0 ns with no hold check instead, so the path from ``rst_n`` to the counter's reset stays timed.

**LO loads made the calibration run too long.** The first ``cal`` deck loaded the model's four LO outputs with
the bench's NMOS gate loads and held the step at 50 ps. The 38 us run had not finished after 20 minutes at tt,
and a 4 us piece of it took 5 minutes. Without the LO loads and with the step left to ngspice the same piece
took 12 s, and DIV times 16 read 1117.26 MHz against 1117.16 MHz with the 50 ps step. The LO outputs are now
open in ``cal``, because the logic sees only DIV, and the frequency is taken from DIV's edges.

**Operating point of bias, DAC and extracted core.** The model's DC run first held the whole extracted core on
ITAIL, and its operating point had not converged after 10 minutes. The DAC is now loaded by the core's own
ITAIL diode (``whelo_core_bias``) alone, as in ``dac_dc``.

**Ring held by the guard at the lowest currents.** Woken from PD at 28 to 33 uA, the ring of the f(I) run was
held by the start-up guard for more than 55 ns, longer than the run waited. The run now wakes the ring at its
highest current and steps down, and the ring runs down to 24 uA that way.

**Settling after a current step.** In the f(I) run the ring follows a step of the mirror's current with a
time constant of 5 to 7 ns, and a 20 ns dwell read about 0.3% high. Each step of the f(I) run now dwells 36 ns
and is read over its last 8 ns. The 128-code transistor sweep had the same lag after each code step, and the
model read 0.16 to 0.25% above it at the lowest codes. That sweep now reads every code 22 ns after its step
(Benches), and the model agrees with it within 0.054 to 0.21%.

**Interpolation of f(I).** Monotonic cubic slopes taken as harmonic means gave 0.5% between the points. The
slopes are now those of the parabola through each point and its neighbours, limited as Fritsch and Carlson
do, which gives 0.07%.

**Model check in command benches.** ngspice's BSIM4 model check sets A2 to 1 and A1 to 0 in some ff bins
unless ``ng_nomodcheck`` is set, which signoff sets for its own decks. The command benches wrote their own
``.spiceinit`` without it, so their ff figures came from other device parameters than the deck benches', and
the ring moved by up to 0.26% at a code at ff_hot. ``bench::ngspice`` now sets it for every command bench
(``lo``, ``dco`` and ``cal``).

**The lo bench timed out under load.** In the ``.ci/run`` of commit cc94aaa, run while ``make
datasheet-plots`` kept three more simulations going on the same 8 cores, ``lo`` at ff_hot had finished its
search and its wake-up run after 26 minutes and was stopped by the bench's 30-minute limit during its code-127
run. ``lo`` at tt took 27.5 minutes in the same run, and ``dco`` 26 minutes in the plot job. Both benches then
got 45 minutes, and ``dco`` has 40 since its staircases run side by side (Benches).

Margin rows
-----------

Every range row used to judge one nominal die with the extracted wiring as drawn. The rows below look at the
spread around it.

**Wiring spread.** A corner's ``cap`` setting picks the kit's capacitor models and leaves the extracted netlist
alone, so the ``wiring`` bench scales every capacitor of the extracted core by one factor and runs the whole
macro at a code. Magic lumps every layer of a net into one capacitor, so the factor cannot follow the metal.
We take the largest ratio of maximum to nominal total capacitance (coupling plus ground) over the kit's OpenRCX
tables of li1 to met5 at spacings up to 3 um, which is 1.212, and the smallest ratio of minimum to nominal,
0.834 (``bench/lib/wiring.tcl`` reads both from the rule files on every run). The diagonal tables are left
out, since they hold only small corner terms and their ratios reach 1.65. On the core of commit df80a58 the
maximum wiring took code 127 at ss_cold from 1011.6 to 924.5 MHz (``range_end`` and ``wiring``, commit
2ee24cb), so about 9% of the slow die's frequency rides on the wiring.

**Guard filter under mismatch.** On nominal devices at ff_hot the running filter peaked at 0.013 VDD with the
core fed 32.5 uA (code 0) and at 0.003 VDD with 96 uA (code 127) (``guard_quiet``, commit 2ee24cb). The
slower edges at the bottom of the range keep LOIP and LOIN high together for longer, so the 20 samples of
``guard_quiet_mismatch`` run at code 0's current. The bench runs the drawn core alone from a kit mirror, which
wakes in about 15 ns and runs 80 ns in place of the whole macro's 110.

**Range at the supply crossings.** ``range_high_ss_1v98`` and ``range_low_ff_1v62`` read the whole ``dco``
sweep at another supply, two more 15-minute runs. They now read code 127 and code 0 from ``range_end``, a
110 ns run each. Since the DAC's carries are positive in every sample, code 127 is the highest and code 0 the
lowest frequency, and a bound on the end code is never looser than one on the highest or lowest code.

**Shorter windows.** ``startup_cm`` read its late window from 140 to 200 ns, long after the guard had fired
(at most 15 ns) and let go (at most 12 ns more). Read from 80 to 120 ns at ff_hot the four runs gave the same
lag, fire, hold and skew figures, the swing within 0.05% and the filter peak within 0.4% (0.013246 against
0.013251 VDD at code 0), in 36% less CPU time (``startup_cm``, commits 2ee24cb and 09b67de). The code search
of ``lo`` now reads from 50 to 80 ns after release in place of 75 to 105 ns, which read code 64 at tt
0.02% higher (1120.46 against 1120.22 MHz), and its final run reads its late window from 150 to 210 ns
after release. A 40 ns late window failed at tt, because the wake-up measure needs 50 cycles in it.

**The margin rows on the leaner ring.** With the leaner ring, the strong-inversion bias and the 31.25 uA
offset (``signoff sim`` of ``range_end``, ``iq``, ``guard_quiet`` and ``dac_dc`` on commit aa082d3, sign-off
draw), code 127 at ss_cold reads 1096.7 to 1136.7 MHz over the 20 samples (sigma 8.9 MHz), so the mean less
3 sigma is 1095.2 MHz. The LO at tt and code 32 spreads by 2.39% (sigma 23.8 MHz), against 3.2% at code 40
before, and ITAIL at code 0 by 1.89%. The guard's filter peaked at 0.055 VDD in the worst of the 20 samples
at ff_hot. The I/Q error at ss_cold and code 127 has a mean of 0.29 and a sigma of 1.58 degrees, so its mean
plus 3 sigma is 5.03 degrees and ``iq_error_slow`` is missed. At tt the same ring gives a sigma of 0.96 degree.
Most of that spread came from the LO buffers, as the next note shows.

**I/Q spread from the LO buffers on a slow die.** The rows ``iq_error_1ghz_ss_cold`` and
``iq_error_1ghz_ff_hot`` hold the I/Q error at the 1.00 GHz code of each extreme corner, where the LO runs
after calibration. With the buffers' first inverter built from an HVT PMOS of 1.68 um and an NMOS of 0.84 um,
the sign-off's draw at ss_cold and code 70 read -4.27 to 4.83 degrees (mean minus and plus 3 sigma, sigma
1.52, ``signoff sim`` of ``iq`` on commit c68d836), inside 5 degrees, but the third of three draws read -5.72 to 5.52 degrees with a sigma of 1.87
(``make iq-draws`` of commit b438122, ``runs/iq_draws.txt``). Copies of the sign-off draw's decks that also
saved the ring nodes showed where it came from. Stage 3 lagged stage 1 with a sigma of only 0.55 degree, on
rising crossings, while the delay from a ring node to its LO pin varied by 6.6 to 9.5 ps (sigma over the 20
samples) for the eight edges, 2.4 to 3.4 degrees at 1 GHz. At 1.62 V and 0 C the HVT PMOS has little
overdrive, and the first inverter drives the 9.2 um output stage and 6.6 fF of wire, so its slow output
turns each device's threshold mismatch into delay.

A scratch deck of 60 buffers, driven by the nominal waveform of a ring node and loaded with the extracted
wire, ranked the choices at ss_cold. The spread of its I/Q error on rising crossings, from each buffer's rise
and fall delays, fell from 2.64 to 1.29 degrees with a standard-Vt PMOS of 1.68 um and an NMOS of 1.26 um,
and only to 1.09 degrees with the PMOS at 2.52 um, which adds another 0.84 um of gate to the ring node. A 5 um
standard-Vt output PMOS did worse than the 7 um HVT one (1.60 against 1.35 degrees, in the same deck before
the wire loads were added). Neither the copies nor the scratch deck are kept.

The first inverter is now a standard-Vt PMOS of 1.68 um and an NMOS of 1.26 um, and the output stage is
unchanged. Its gate grows from 2.52 to 2.94 um, so the 1.00 GHz code moves from 70 to 73 at ss_cold, from
22 to 24 at ff_hot and from 32 to 34 at tt (``lo``), and code 127 at ss_cold with the maximum wiring falls
from 1037.5 to 1028.9 MHz (``wiring``), both on the tree of commit c20476a. ``iq`` now holds code 34 at tt.
Active power at tt rises from 3.53 to 3.56 mW (``.ci/run`` of commit 5e56d81). In the same copies of the sign-off draw at code 73 the edge
delays vary by 3.6 to 5.4 ps, and ``iq`` reads -3.42 to 3.94 degrees there (sigma 1.23) and -3.06 to 2.95
degrees over 60 samples of another draw (seed 4, sigma 1.00).

The rows judge the lag as the architecture defines it, with the rising and the falling crossings of each
differential output averaged. That is the phase of the fundamental, which sets the mixer's image rejection:
an output's duty-cycle error moves its two crossings in opposite directions and cancels. A single crossing
keeps it. Over 100 samples of the sign-off's seeds at ss_cold and code 73 (``signoff sim`` of ``iq`` with
``--samples 100`` on commit 3d7d645, the circuit of c20476a, 7.1 minutes on 8 cores with nothing else
running), the averaged lag reads -3.18 to 3.10 degrees (mean -0.04, sigma 1.05). Rising crossings alone read
-5.14 to 5.31 degrees (sigma 1.74) and falling ones -5.51 to 5.18 (sigma 1.78), from the same waveforms by a
scratch script that is not kept; on the sign-off's 20 samples rising crossings alone gave a sigma of 2.54
degrees with the former buffers and 2.01 with these. So the row is met on the figure that the architecture
names, and a circuit judged on single crossings would miss it. The 3-sigma band of 20 samples at code 73
moved by up to 1.5 degrees between the sign-off's draw (-3.42 to 3.94) and the two of ``runs/iq_draws.txt``
(-3.80 to 3.94 and -2.66 to 2.49), so ``iq_error_1ghz_ss_cold`` now takes 100 samples, which adds about 40
ngspice-minutes to the sign-off.

**Minimum wiring on a fast die.** ``make wiring`` (commit f6fb878, ``runs/wiring.txt``) gives 1037.5 MHz at
code 127 at ss_cold with the maximum wiring, and 826.4 MHz at code 0 at ff_hot with the minimum, where the
nominal wiring gives 769.7 MHz. The step from code 6 to 7, the largest of ``dco`` at ff_hot, is 11.4 MHz
there. So ``range_low`` and ``code_step`` hold at both ends of the wiring spread, but code 0 lies above the
0.80 GHz of ``bottom_code_budget`` on a fast die with thin wiring. That budget is judged on the nominal
wiring only, and a smaller DAC offset would buy it back at the cost of the top of the range at ss_cold.

**Active power over its budget.** ``active_power_budget`` holds active power at tt to 3.4 mW, 15% under the
specification's 4 mW. The leaner ring took it from 3.94 to 3.55 mW (``lo`` at tt, commit 1a74df5 with the
old bias), and with the strong-inversion bias and the 31.25 uA offset it reads 3.53 mW (``.ci/run`` of commit
6aaf2de). A second attempt halved the bias's follower sinks (``Msink_follow_ref`` one finger,
``Msink_follow`` five, a scratch copy of commit 40711bb): active power fell to 3.43 mW, still over, while
``bias_wake`` rose from 42.4 to 57.8 ns at ff_hot against its 60 ns and the macro's wake-up at tt from 41.2 to
47.9 ns, so it was not kept. The rest is the ring, whose current follows ITAIL times its mirror ratio of 8.

**CI time.** The ``.ci/run`` of commit 4aa9595 took 64.6 minutes. With ``startup_cm`` and ``lo`` shortened,
the ramps split into two benches on a 30 ps step, the two ``dco`` runs at other supplies replaced by 110 ns
runs of ``range_end``, and ``dco`` itself reading each code after it settles in four runs side by side, the
``.ci/run`` of commit 6aaf2de took 50.1 minutes on 8 cores, with the margin rows' 43 new runs included. The
honest ``dco`` is now the largest part (42% of the time that the ngspice runs spent), so the 30-minute aim
is still missed and stays listed.
