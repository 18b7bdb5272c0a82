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
   A ``meas ... cross=last`` that found nothing stopped the whole run. The enable bench now
   writes its record and the settling time is found by benches/waveform.py.

Turn-off glitch taken as settling
   With the search window ending where en falls through half the supply, the settling time
   read 488 us and the overshoot 42% to 58%. The output current spikes to about 2.9 uA while en
   is still falling, before it crosses half the supply. The window now ends where en drops
   through 90% of the supply, which gives 5.4 us at tt and no overshoot.

Decision ahead of the clock midpoint
   The comparator's clock inverters switch before clk reaches half the supply on its 100 ns
   falling edge, so at slow_cold d moved 50 ns before the measured edge and the hold check
   counted one false error. The hold window now ends 1 us before the falling edge.

Sign of the probe charge
   The supply-current bench first took the probe DAC's charge with the wrong sign, which would
   have set a negative input current. It was caught before the first run, and the current into
   the held output is now taken as positive, as in the pulse bench.

Time stamps in the records
   wrdata prints nine significant digits, so neighbouring time points late in a 140 ms run can
   share a time stamp. The record reader accepted only strictly rising time and refused the
   loop record. Equal stamps are now allowed and only time running backwards is refused.

Comparator
----------

Offset sigma of 8 mV in the first cut
   A strong tail put the input pair in strong inversion, so it gave little gain before the
   latch took over, and 21 of 30 samples fell outside a 15 mV staircase. The tail is now
   starved by a 0.5 um by 10 um limiter and the latch PMOS have their bulks on their sources,
   which reached 4.4 mV.

Reset-switch mismatch
   Mismatch run on one device group at a time showed the two drain reset switches giving about
   2.7 mV of offset sigma. Over a 50 ns clk edge their threshold mismatch set which side started
   to integrate first. Two inverters now sharpen clk inside the block, which brought that part
   to 0.18 mV and the total to 1.8 mV.

Solver stalls at clock edges
   With second-order gear, about one offset run in six stopped with 'timestep too small' at a
   clock edge. trtol, abstol, chgtol, rshunt, trap, KLU, more clk capacitance and resized
   devices did not cure it. The offset bench uses first-order gear (``maxord=1``), which ran
   96 stress runs, the 30 samples and every corner without a failure.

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

No operating point with clk high
   With the clock source starting high and the electrode set to 1.0 V by ``.ic``, the
   operating point of the whole loop came out as NaN and the run stopped at its first time
   point. Replacing the kit's capture flip-flop by its load capacitance cured it, so the NaN
   comes from the flip-flop's operating point. The loop benches now start the clock low and
   release reset_n after the first rising edge, before the first decision, so en still stays
   low until a real decision.

Solver stalls in the loop benches
   The loop stopped with 'timestep too small' at clock edges, at times that moved with every
   change of options or netlist order (1.08 ms with ``reltol=1e-3``, 4.0 ms, 59.7 ms and
   125 ms at other settings). Neither a smooth tanh clock, which has no source corners, nor
   first-order gear with a tight trtol (19 minutes a corner) was a usable cure. A 1 TOhm shunt
   from every node to ground (``gshunt=1e-12``), which carries about 1 pA against the 0.3 uA
   input current, moved the failure from 4.0 ms to 7.9 ms but did not remove it, and a 2 us
   maximum step failed at the same point. What let the tt loop run through was a 200 fF clock
   line on clk behind the bench's 1 kOhm source, which stands for the clock wire to the three
   blocks and the driver's own output. The whole-loop benches now carry it, keep ``trtol=1``, a
   5 us maximum step and ``gshunt=1e-12``, and hold the capture flip-flop out of reset from the
   start, since a reset edge on it made the stall more frequent. The stall is a numerical one
   and has no circuit cause found yet, so a new stall in these benches is most likely the same
   fault.

Run time
   About 500 time points are spent on each clock edge and, with a 1 us maximum step, one a
   microsecond between edges. The loop at tt took 11 minutes for 146 cycles. A 5 us maximum
   step keeps the edges resolved and cuts the run to about 8 minutes. ngspice's smallest step
   scales with the maximum step, so a larger maximum step made the stalls more frequent.
