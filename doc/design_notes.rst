Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures name the bench
and corner that made them.

Bias and DAC
------------

**IREF switch too slow to wake.** With a 4 um NMOS as the series IREF switch, ITAIL took 139 ns to settle at
ss_cold (``bias_wake``). In PD the 1 pF pin floats to VDD, and at release the NMOS, with its gate at 1.62 V and
its source near 0.7 V, only works as a weak source follower, so the pin's charge drained over about 60 ns. We
widened the NMOS to 20 um and put a PMOS in parallel, gated by PD, which conducts while the pin is near VDD.
``bias_wake`` now reads 34.5 ns at ss_cold.

**Short PMOS leak at ff_hot.** A 0.15 um PMOS leaks about 29 nA per um at ff_hot, which put the bias and DAC's
PD current at 0.23 uA, and off DAC switches of that length would leak a large part of an LSB into ITAIL. Every
PMOS in these two cells is now 0.25 um or longer, and the PD current is 0.36 nA (``bias_wake``, ff_hot).

**Finger width picks the model bin.** The kit's model bins follow the finger width only in ngspice's ``hsa``
mode, which signoff sets. Without it a 4 um, 4-finger PMOS at ss and 0 C fell into a bin with negative mobility
and the run stopped. In ``hsa`` mode 4 fingers give exactly 4.00 times one finger, while one 4 um finger gives
about 2.1 times, so every DAC bit and the VBP diode are built from equal 1 um fingers. A bare ngspice run of
these cells must set ``ngbehavior=hsa``.

**Trapezoidal ringing on a current meter.** The trapezoidal method made the 0 V meter's current ring by
0.37 uA, which looked like a 1% tail on ITAIL and lengthened the wake figure. The bias and DAC benches use Gear
integration.
