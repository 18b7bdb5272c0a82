Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix. The
figures come from schematic simulations with ``signoff sim`` at the named corner.

DAC core
--------

Output current far too low
   The first cut gave 0.27 uA. The rppd subcircuit takes ``l`` as the length of one run, and a
   resistor with ``b`` bends is about (b + 1) l long. R is now w = 0.5 um, l = 23.2 um, b = 4.

No headroom for a stacked PMOS cascode
   Two PMOS gate-source drops take about 2.1 V at tt and more at ss and 0 C, which leaves almost
   nothing of 3.0 V for the mirror. The PMOS cascodes are now wide-swing, biased by a 0.24 uA
   branch with a long-L diode.

Start-up overshoot of 420%
   The first start-up device pulled the PMOS gate and the cascode gate directly with about 8 uA
   each and let go too late. The kick now goes into the NMOS diode stack, where the pair's
   source resistor limits how hard the loop can pull the PMOS gate.

Late start after a supply ramp at fast_hot
   With en held high during a supply ramp, the PMOS gate lags vdd by about 0.37 V. The PMOS
   that sensed it to end the kick leaked enough to disarm the kick, and the core started
   450 us late (77.8% current error). The kick is now armed by a node that is precharged to vdd
   while off and coupled to vdd by a 100 fF MIM capacitor, so a supply ramp arms it too. It is
   discharged once the pair conducts.

Slow settling at slow_cold
   The PMOS gate carried 2.0 pF with 6 um by 25 um mirror devices, and settling took 9.2 us.
   The mirror devices are now 5 um by 22 um (1.5 pF), which settles in 6.4 us while the 1 Hz
   output noise stays at half of its budget.

Thin mirror headroom at slow_cold
   The mirror had only 0.44 V across it. The cascode bias diode was lengthened from 25 um to
   35 um, which leaves 0.55 V.

PMOS cascodes add little supply rejection
   Tying the core's PMOS cascode gates to vss moved the pulse charge across 3.0 V to 3.6 V by
   only 0.11% at tt, because the 22 um mirror devices already have a high output resistance.
   The NMOS cascode on the wide side carries the rejection: with its gate on vdd the shift is
   1.9% at tt. That slip is the planted fault ``lost_cascode_bias``.

Benches
-------

A failed measure voids a run
   A ``meas ... cross=last`` that found nothing stopped the whole run. Settling is now found
   with vector arithmetic, as the last sample outside the 1% band on a 100 ns step.

Retimer and down-shifter
------------------------

Solver stalls at clock edges
   With ``method=gear`` ngspice stopped with 'timestep too small' at source corners, at
   different times from run to run. ``rshunt``, ``itl4``, ``maxord`` and trap integration did
   not cure it reliably. The hv logic benches set ``trtol=1``, which tightens the truncation
   control and runs clean at every corner.

Rounded measure times
   Control-mode ``meas`` results carry about seven digits, which is about 1 ns at 10 ms to
   20 ms, so the first gate margins read exactly 100 ns. The retimer bench now takes its timing
   from interpolated crossings of the waveform vectors.

Enable gate margin
   Only the rising edge of clk is delayed, by about 100 ns, in four stages with long-L weak
   devices and a 150 fF MIM capacitor, so en falls within a few ns of clk. With a short delay
   chain the retimer bench reports 10 enable glitches and a negative gate margin, which is the
   check that the chain guards.

Whole loop
----------

Solver stalls in the loop benches
   The whole loop at tt stopped with 'timestep too small' at a clock edge at 59.67 ms with a
   maximum step of 10 us, and at 1.08 ms with ``reltol=1e-3``. ngspice's smallest step scales
   with the maximum step, so a larger maximum step leaves less room at the hard edges. The
   loop benches run with ``trtol=1`` and a maximum step of 5 us, which passed that point.

Run time
   About 500 time points are spent on each clock edge and, with a 1 us maximum step, one a
   microsecond between edges. The loop at tt took 11 minutes for 146 cycles. A 5 us maximum
   step keeps the edges resolved and cuts the run to about 8 minutes.
