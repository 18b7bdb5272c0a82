Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix. The
figures come from ``signoff sim`` at the named corner, on the schematic unless the entry says
that the DAC core was extracted.

DAC core
--------

Output current far too low
   The first cut gave 0.27 uA. The rppd subcircuit takes ``l`` as the length of one run, and a
   resistor with ``b`` bends is about (b + 1) l long. R was then w = 0.5 um, l = 23.2 um,
   b = 4, and is now drawn as five straight runs of that length in series.

Resistor redrawn for the layout
   One bent rppd with b = 4 leaves no room for dummy runs beside its outer runs. The resistor is
   now five straight 23.2 um runs (b = 0) in series, placed side by side between two dummy runs.
   The pulse current at tt moved from 1.898 uA to 1.930 uA on the schematic.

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

Noise at 1 Hz
   ``dac_noise`` gives 77.8 pA/sqrt(Hz) at 1 Hz at tt, against the 150 pA/sqrt(Hz) budget
   (``signoff sim`` on the schematic, 2026-12-23). Almost all of it is MOS flicker noise. The
   per-device contributions of ngspice's noise analysis, read at 1 Hz at tt, add in power to the
   total exactly:

   ===========================================  ===================  ==============
   Device group                                 pA/sqrt(Hz) at 1 Hz  Share of power
   ===========================================  ===================  ==============
   PTAT pair, unit device XM1                   56.1                 52.0%
   PMOS mirror XM5 and XM6                      45.8                 34.6%
   PTAT pair, wide side XM2A to XM2H            20.2                 6.8%
   Output mirror XM11A and XM11B                19.6                 6.4%
   rppd resistor, five runs                     4.0                  0.3%
   Cascodes                                     0.3                  0.0%
   Bias, start-up, off switches                 under 0.01           0.0%
   ===========================================  ===================  ==============

   The rppd resistor does make noise in ``.noise``: 1.78 pA/sqrt(Hz) a run at 1 Hz, of which
   1.70 is its flicker term and 0.50 its thermal term. The thermal part matches a hand estimate
   of 0.47 pA (sqrt(4kTR) of one 12 kOhm run over the 60 kOhm total, times the output mirror
   ratio of 2). A quieter core would start with a larger unit device XM1.

Layout
------

Output folder missing
   ``make layout`` stopped on a clean tree because ``build/gds/`` did not exist. The layout
   script now creates the folder before it writes the GDS.

A resistor run short is also an LVS error
   The planted layout fault was first meant as a slip that LVS does not see. A resistor drawn
   one run short, or with one run shorted by its strap, is seen by LVS as well (92.8 um of
   resistor against the schematic's 116 um), because LVS merges series resistors and compares
   their size. No slip was found that moves the pulse current and still matches, since wiring
   capacitance does not change a current averaged from 100 us into the pulse. The planted fault
   ``shorted_resistor_run`` (the top strap drawn one run too far) is kept, because the row that
   it names also fails: the extracted pulse current reads 3.09 uA at fast_hot.

Two layouts built at once
   With two planted faults that rebuild the layout, signoff builds both copies at the same
   time, and one build stopped in the kit's PCell library with 'No such file or directory:
   /tmp/via_stack_code_pre.py'. The library writes each preprocessed PCell module to a fixed
   name in the temporary folder and deletes it after loading, so the second build lost the file
   that the first had just deleted. The layout script now gives the library a temporary folder
   of its own. Four builds started together gave the same geometry as one (KLayout's layout
   comparison), and the faults check failed on this before the change.

Metal4 over the middle row of the pair
   The three pair nets (wide_source, wide_drain, pair_gate) crossed the pair on Metal4 tracks
   over its middle row, 9.6 um2 over XM1 and XM2D each and 5.9 um2 over XM2H, and over none of
   the other six units. Metal over a gate moves its threshold slightly, and the unit device XM1
   is the one whose match matters most. The three nets now cross in the gap between the middle
   and upper rows and jog down to their tracks beside the guard ring, and the layout script
   stops unless every unit has the same Metal4 over its gate (0.00 um2 now).

Implant spacing between the comparator pair's rows
   DRC first reported six pSD.b errors (0.31 um) at the centre line of the input pair. Each
   PCell draws its own pSD 0.4 um beyond its active area, and the two rows are 1 um apart. One
   pSD shape now covers both rows.

Gate poly past the regeneration device
   Gat.b (0.18 um) failed between the comparator's reset switches' gate pad and the
   regeneration device below them, because the PCell's gate poly runs 0.18 um past the active
   area on the side away from the pad. The reset switches now sit 0.1 um higher.

Contacts where two substrate ties meet
   Cnt.b failed where two PCell tap pieces abutted (the comparator's vertical ptap bars at its
   vss rail, the down-shifter's ring corners), because their contact grids came within 0.16 um
   of each other. The side pieces now stop short of the bars and are joined on Metal1, or on
   plain Activ, pSD and Metal1 in the down-shifter's rings, so each ring stays closed.

Estimated wire loads left in the retimer
   LVS refused the first retimer layout because the subcircuit still held its estimated wire
   loads, which are ideal capacitors. They were removed from each drawn block. The extracted
   retimer carries 103.6 fF of wiring against the 48 fF that they estimated, the down-shifter
   19.2 fF against 27 fF.

Small metal areas in the retimer
   DRC reported M1.d (0.09 um2) on contact strips between two series devices of 0.5 um, which
   carry no wire, and M2.d and M3.d (0.144 um2) on drops a few tenths of a micron long. Such
   strips are now drawn 50 nm longer at each end, short drops are stretched to 0.75 um and every
   track is at least 0.4 um long. M1.b notches at the tap-ring corners went once the ring bars
   used the PCells' own 0.08 um inset.

Down-shifter chains coupled through Metal2
   At a pitch of 2.2 um between columns, the clk input wire ran 0.37 um from bit_logic and the
   clk_logic output from reset_n, with 0.9 fF of coupling on each pair. The three chains are now
   1 um further apart, which brings both couplings to 0.23 fF, and the cell is 25.0 um wide.

Offset weight of a drain node
   A Metal1 detour of 0.89 fF on drain_p moved the extracted comparator's offset at tt from
   +0.375 mV to -4.875 mV, about 5.9 mV per fF, twice the 2.7 mV per fF that the plan
   estimated. The same detour on out_p (0.93 fF) moved it by 2.5 mV. The planted fault
   ``comparator_detour`` therefore adds 1.15 fF to drain_p: -6.375, -5.625 and -7.375 mV at tt,
   slow_cold and fast_hot on Magic's netlist, inside the search's 16 mV.

Stale layout after making the fault patch
   The first run of signoff/comparator.toml failed its own offset row at every corner (-5.6 to
   -7.4 mV), and the faults check reported that the row failed without the fault. The patch had
   been made by building the detoured layout and reverting the script, which left the detoured
   GDS in build/, and signoff judges the GDS as it finds it. A fault patch is now followed by
   ``make -B`` of the layout before any run.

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

Noise of a core that was off
   On the extracted core at slow_cold the first ``dac_noise`` run printed 0.014 pA/sqrt(Hz),
   which would have passed its row. The deck's check ``op`` converged by source stepping, but
   the operating point that ``.noise`` then computes failed gmin and source stepping and fell
   back to a transient one, which landed on the core's zero-current state. A ``reset`` between
   the two makes them start from the same state and reach the same solution, which reads
   68.8 pA/sqrt(Hz), as on the schematic. The deck also stops when the core carries under 1 uA
   at its operating point or the sweep does not reach 1 Hz.

Pulse record ended at the enable's fall
   The pulse bench's record, which the model integrates for the pulse charge, ended 2 us after
   the enable fell. It now runs to 22 us after the fall and prints the charge after the fall:
   1.6 ppm of the pulse at fast_hot, from a residual of about 10 nA that alternates in sign at
   each time point (``signoff sim`` of dac_pulse on the extracted core). The pulse charge up to
   500 us and up to 530 us agreed to five digits at slow_cold and fast_hot, so no model figure
   moved.

Enable bench stall after the pair tracks moved
   With the DAC core's pair nets rerouted between its rows, ``dac_enable`` at fast_hot stopped
   with 'timestep too small' 0.7 us into the start-up of the first pulse, with trouble at en.
   First-order gear, as in the offset and loop benches, or trtol=1 each ran it through. The bench
   now uses first-order gear: the settling time reads 5.65 us at tt and 6.76 us at slow_cold
   against 5.54 us and 6.55 us with second-order gear, with the same overshoot.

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
   96 stress runs of the staircase bench, then 90 samples of the bisection bench, without a
   failure. With ``trtol=20`` the bisection ran a third faster, but one tt sample stalled at
   its first clock edge, so the default trtol stays. A trial that stops early would read as a
   zero decision, so the deck now stops with an error when a transient ends short.

Cold first decision
   The bisection first ran one decision a transient, straight from the operating point with clk
   high. There the source node sits at 0.18 V and the tail at 0 V, against about 1.0 V and
   1.1 V just before a decision in continuous clocking, and the threshold came out 0.6 to 1 mV
   away from a 121-step staircase with the retimer as load (tt sample 2: 2.94 mV against
   1.875 mV). Starting with clk low still left 0.25 mV, and a reltol of 1e-5 did not change
   it. Every trial now makes two decisions and only the second counts. The first is taken
   32 mV below the level under test, so it also fixes the previous decision to one as in the
   rising staircase, because the threshold moves by 0.25 to 0.4 mV with the previous decision.
   The two-decision trial gives 1.875 mV for tt sample 2, as the staircase does.

Cost of the retimer as load
   Loaded by the retimer, every clock edge costs about 2 s, and a 121-step staircase took about
   7.5 minutes a sample. The bisection takes 48 to 51 s a sample. A single clocked run with
   ``stop`` and ``resume`` between levels was tried, but ngspice reported 'Too many iterations
   without convergence' at the first stop, so it was not used.

Stall in the crossing runs
   ``quantizer_hold`` stopped with 'timestep too small' at 4.0 ms at ff, 70 C and 3.0 V, one of
   the crossing corners, although it had run there before the DAC core got its layout key, a
   change that does not touch the comparator's netlist but moves the solver's path. With
   ``gmin=1e-11``, as in the loop benches, it ran at all six corners.

Hold bench stall with the extracted comparator
   With the comparator extracted, ``quantizer_hold`` at tt stopped at 7.9125 ms with 'timestep
   too small' at rising clk edge 8, like the loop stalls below. With the clock's first fall at
   2^-13 s, as in the loop decks, tt and fast_hot ran through, but slow_cold stopped at
   18.677 ms with 'trouble with node "reset_n"'. The bench drove clk and reset_n through 1 kOhm
   with no wire capacitance. A 20 fF wire on each, as the offset bench has, ran all three
   corners.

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

Negative clock-to-q delay
   ``retimer_bench.clk_to_q_ns`` reads -0.46 ns at tt and -0.14 ns at slow_cold, in the old
   control-language measure and the new Python one alike. It is taken at half the supply on both
   sides, and the retimer's own clock inverters switch before the 50 ns bench edge reaches that
   level, so q crosses first. No row reads the figure, and a limit on it would need a threshold
   that follows the inverters.

Stall at the reset edge on the extracted retimer
   On the reduced extraction, ``retimer_bench`` at fast_hot stopped at 14.84 ms with 'timestep
   too small', 'trouble with node "clk"', where reset_n starts to fall at 15.2 clock periods.
   Magic's own netlist of the same layout ran through, and a 10 pS gmin stopped at the same
   point. The reset edges now start at 2.25, 15.25 and 17.25 periods, and the bench runs through
   at every corner on the schematic, Magic's netlist and the reduced one, with the schematic's
   figures unchanged.

Clock-to-q delay positive once extracted
   ``retimer_bench.clk_to_q_ns`` reads +0.19, +0.59 and +0.18 ns on the extracted retimer at tt,
   slow_cold and fast_hot, against -0.72, -0.46 and -0.64 ns on the schematic. The wiring of
   clk_n and clk_p (16 and 23 fF) slows the retimer's own clock inverters, so q now crosses
   after the bench's clk midpoint. The gate margin grows from 97.9 ns to 111.2 ns at tt.

Leakage depends on which end is the drain
   At fast_hot, ``retimer_bench.idd_na`` reads 7.76 nA on Magic's netlist of the retimer and
   7.34 nA on the reduced one, while tt and slow_cold agree within 0.1%. The reduction writes
   each finger with its drain and source in name order and exchanges the junctions to match, and
   Magic's netlist with only that exchange made also gives 7.34 nA. So the kit's hv model leaks
   differently at ff and 70 C when drain and source are exchanged, and the reduction is exact
   only up to this. No row reads idd.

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

Stall on the extracted core at fast_hot
   With the DAC core extracted, ``loop`` at fast_hot stopped at 7.91 ms, at the first step of a
   rising clk edge, while clk still sat at 0 V and no node had started to move. The circuit was
   searched first. At that instant clk is low, so the comparator's tail and source are driven
   through the tail switch. The extraction holds seven nodes with no device on them, the bodies
   of the rppd runs, each with about 2.5 fF to vss and only signoff's 1 POhm to ground. A hand
   copy of the deck without those nodes ran through all 142.6 ms, but giving each a 1 GOhm path
   to ground stalled at the same point, so a missing DC path is not the cause. The node
   voltages at the last good point were then set by ``.ic`` in a fresh run, which stepped
   through the same clock edge, so the state of the circuit is sound and the stall lies in the
   integrator's history after a long quiet stretch with 5 us steps. Forty Newton iterations a
   step in place of ten, ``reltol=1e-5`` (which also ran past the 15-minute time-out) and a
   100 pA ``abstol`` each stalled somewhere among the nine loop runs, and a 400 fF clock line
   moved the stall to 125.1 ms. With ``gmin=1e-11`` all nine runs (three benches at three
   corners) ran through, and their figures agree to 0.01% with those of the runs that finished
   without it. The stall still moves with the netlist, so a change to any block calls for the
   nine runs again.

Stall in loop_full at fast_hot after the reset channel
   With the down-shifter's reset channel and its buffer load added, ``loop_full`` at fast_hot
   stopped at 4.006 ms, at the start of a rising clk edge, while the eight other loop runs went
   through. CI holds the supply-current row at tt only, so that run is not part of it. Two
   changes each ran it through (a 100 pS ``gmin`` and a 10 pS ``gshunt``), and a switch to
   trapezoidal integration moved the stall to 26.0 ms. The loop benches keep their settings,
   because every run that CI makes goes through with them.

Run time
   About 500 time points are spent on each clock edge and, with a 1 us maximum step, one a
   microsecond between edges. The loop at tt took 11 minutes for 146 cycles. A 5 us maximum
   step keeps the edges resolved and cuts the run to about 8 minutes. ngspice's smallest step
   scales with the maximum step, so a larger maximum step made the stalls more frequent.

Loop time-out in CI
   With the agreement bench's three loop runs added to CI, and the long run on the same machine,
   ``loop`` at slow_cold was still running after its 15-minute time-out and CI failed. The loop
   benches now have 30 minutes (20 for ``loop_powerup``) and the agreement bench 40.

Stalls with every block extracted
   With the comparator, retimer and down-shifter extracted as well as the DAC core, second-order
   gear stopped with 'timestep too small' in six of the ten loop-type runs (loop at tt and
   fast_hot, loop_full at tt, the agreement loop at tt and fast_hot, loop_powerup at tt), each
   about 25 ns into a falling clk edge, at 6.25e-18 s steps. The point is chaotic: at the
   agreement's fast_hot stall at 610.375 us, replacing any one block by its schematic, putting
   back Magic's full netlist, or moving gshunt by 0.01% each ran through it, as did trtol,
   reltol, abstol, chgtol, vntol, gmin and maxord changes. First-order gear (maxord=1) with the
   default trtol ran all ten runs through and gives the same figures as second-order gear with
   trtol=1 where both finish (tt loop: density 0.3203 in both, electrode error 2.521 mV against
   2.520 mV) in about the same time, because it takes 24% fewer time points. The loop decks now
   use it. loop_powerup, which then stalled at fast_hot 12 us into its supply ramp, also keeps
   trtol=1. With trtol=20 the loop took 38% fewer time points, but the agreement loops at
   slow_cold and fast_hot stalled at 77.3 ms and 65.1 ms, so it was not taken. reltol=1e-3
   stalled within 7 ms.

Long run through the decimator
------------------------------

Two rising edges for every clock edge
   In d_cosim the decimator's phase counter moved by two at each clk_logic edge. The XSPICE
   analog-to-digital bridges had a band between two thresholds in which they output an unknown
   state, and Icarus takes both 0 to x and x to 1 as rising edges. The bridges now have a
   single threshold at half of their supply.

Reset never seen by the decimator
   With reset_n released before the first decision, the decimator's word stayed unknown. The
   bridge's low level at time zero reaches Icarus as no event, so the asynchronous reset never
   fired, and its first clock edge came after the release. The long run now releases reset_n
   after the second rising clk edge, so the decimator takes a clk_logic edge in reset, as a
   register held low by its reset pin would.

Stall with the later release
   Releasing reset_n at 1.32 ms stopped the long run at 7.91 ms with 'timestep too small', as
   in the loop benches. A release at 1.2 ms ran through.

Decimator flow
--------------

Core too small for the placer
   A 110 um core stopped global placement at 128% utilisation, because synthesis gave about
   900 cells and 13,400 um2. Mapping for area (the clock is 1024 Hz) gives 11,400 um2, and a
   160 um core inside a 200 um die places at about 51%.

Clock root over the fanout limit
   With 100 um between clock buffers the root drove all 16 leaf buffers, over the cells' fanout
   limit of 8. At 50 um the tree gets a level between them, and no net exceeds a fanout of 8 at
   either corner.

Empty route reports
   A clean route leaves the detailed-route DRC report and the antenna report as empty files,
   which cannot tell a clean route from a lost report. The flow script reads the counts from
   the routing log instead, and fails when they are missing.

Setup slack of the reset bound
   The flow's setup slack (8.28 ns at the slow corner) was that of the reset release, rst_n to
   the reset pins against its 10 ns bound, because the worst path of all groups was printed. The
   flow script now also prints each group apart: the clk_logic group has 488,277 ns of setup
   slack at the slow corner (the decimator's paths start half a period after their edge) and
   0.40 ns of hold slack, the reset release group 8.28 ns.

DRC of the final GDS
   The platform's KLayout DRC (sg13g2_minimal) on the final GDS reports 14 errors, all of them
   global density and fill rules (Activ, Metal1 to Metal5, TopMetal1 and 2), since the flow
   draws no fill. The flow script counts those apart and prints the others as
   ``drc_errors``, 0 in the run of 2026-12-24.

Model
-----

Model bench without the kit's models
   The first model bench wrote its own ``.spiceinit`` (one thread) into its run folder. ngspice
   read that file in place of the start-up file that signoff points it to, so the kit's compiled
   PSP models were not loaded and the pulse deck stopped at its first device. The bench now
   relies on signoff's start-up file, which already sets one thread.

SNDR above the linear estimate
   The model gives 67.6 dB at tt with the DAC noise, against about 65 dB from a linear
   estimate. With a white quantisation error the cell's leak (a = 0.9939 a clock) leaves about
   85 pA in the band, but the simulated bitstream carries 56.6 pA there, because its error is not
   white. The DAC's share, about 45 pA, agrees with the estimate. The comparator's noise reaches
   the input through the leak, as its voltage over Rct, and lowers the figure by about 1 dB.

Dead zone at OSR 16 wider than (1 - a) / (1 + a)
   A discrete-time loop with leak a = 0.8226 a clock has a widest step of 9.72%, and the
   model's own test gives that. The cell gives 10.2% at 32 Hz, because the return-to-zero pulse
   falls in the second half of each period, so the leak acts on it for only part of the period.

SNDR from one noise seed
   The SNDR figures came from one seed of the DAC and threshold noise series, and a figure
   quoted to 0.01 dB moves by tenths of a dB from seed to seed. The model now runs eight fixed
   seeds, reports the worst of them as
   ``model.sndr_db`` and ``model.sndr_total_db``, and prints their mean and spread. At tt on the
   schematic comparator the worst is 66.81 dB against 67.60 dB from the first seed alone, the
   mean 67.36 dB and the spread 0.98 dB.

Decision noise of the comparator
   The threshold noise held only the comparator's .noise from 1 Hz up, a continuous-time figure
   that misses the noise of each StrongARM decision. The decision bench now measures the
   integration phase of one decision: the pair's gain at the decision (the drains' peak
   difference over the input, 10.2 at tt) and the capacitance that the pair charges (from the
   slower common-mode slope with 2 fF added to each drain, 16.5 fF). The drains' reset noise,
   2 kT / C, and the pair's channel noise integrated on C, 4 kT gamma / (A C) with gamma = 1,
   are referred to the input through A: 69 uV and 314 uV, 321 uV rms in all at tt. Added to the
   threshold noise it takes ``model.sndr_total_db`` at tt from 66.80 dB to 63.99 dB (worst of
   eight seeds).

Dead zone counted the offset band
   An offset of -3 mV holds the loop at no ones until the input exceeds 3 mV / Rct, a run of
   0.62% of full scale at the low end of the transfer that the widest-step figure took for a
   dead zone, over the 0.5% maximum on a healthy loop. Runs of no ones and of all ones are now
   left out of the dead zones and printed as ``model.offset_band_low_pct`` and
   ``model.offset_band_high_pct``. The -3 mV case is a model test: band 0.620% against
   0.622% from the offset, dead zone 0.30%.

Pulse charge of the loop
   The agreement's density matches to one count, 0.0078, and the model's charge could miss by
   about 7% and still pass. The agreement bench now also takes the loop's charge per pulse from
   its own charge balance over the same 128 cycles (Iin N T, plus Cdl times the electrode's
   change, plus the integral of the electrode voltage over Rct, over the count of pulses) and
   compares it with the model's pulse charge. At tt on the schematic comparator and retimer they
   differ by 0.024% (0.93728 nC against 0.93751 nC), with 39 ones in the loop and 38 in the
   model.

CI run time
-----------

CI over 30 minutes
   CI on a clean clone took 2129 s: 1931 s for the ``spec`` check of feedback_dac and 157 s for
   its planted faults, with the long run on the same 8 cores. Summed over the run folders, the
   comparator offset took 101 core-minutes (90 samples of 7 two-decision trials, each trial about
   three clock edges of some 900 time points), the whole loop and the agreement bench 47 and 49
   (three corners each, 15 to 17 minutes a run under that load), and the ripple bench 21. The
   loop runs could not start until the 30 typical offset samples had been dealt out.

   - The ripple bench ran five DAC cores in one circuit, so every core took the time points of all
     four ripple sources. It now runs one core five times, clean and at each phase, and the
     measure reads one record a run. At tt it took 2.4 minutes against 6.0, and gave 0.0067%
     (270 degrees) against 0.0066% (90 degrees), with the same pulse charge of 0.937 nC; the
     phases differ by less than the solver's noise at this size of shift.
   - The offset search tries zero first and steps 4 mV out from its tried end while its bracket
     is wider than 8 mV, then bisects. The levels stay on the bisection's 0.25 mV grid, so the
     result is the same, in 6.03 trials a sample on average against 7. Between the clock edges the
     time step may reach 10 us. The down-shifter behind the retimer, which the comparator does not
     see through the retimer's latch, is drawn as its input gates. All 90 offsets were the same
     as in the CI run before the change, at 31 s a sample against 67.

CI still near 30 minutes
   After those changes CI took 1653 s, and 1911 s in the next run on the same sources apart from
   documents and the open-item list, with nothing else running on the machine. The specification rows then took 224
   core-minutes at an average of 7.9 runs at once, so the run is bound by throughput. The whole
   loop and the agreement bench now take half of it (56 and 59 core-minutes): each of their six
   runs took 17 to 21 minutes among seven others, against about 8 minutes alone. The loop's time
   goes into the clock and enable edges, where ``trtol=1`` keeps the solver from stalling, so a
   looser time step there is not a safe cut. The target stays unmet. Cheaper edges in the loop
   benches, with the same figures, are the next step; none has been tried yet.

Cheaper edges in the loop
   ``rusage`` over the first 20 ms of the tt loop gave 126 s of matrix load in 142 s, with
   3.2 Newton iterations a time point, 26% of the time points rejected by the truncation test and
   1100 time points a cycle, 870 of them within 1 us of the two clock edges. So the run time
   follows the number of device evaluations. Counted in Newton iterations over the same 20 ms,
   ``trtol=2`` saved 15%, a 10 us maximum step 4.5%, 20 ns clock edges 2%, and the decimator's
   flip-flop drawn as its input capacitance 7%; KLU saved nothing measurable and 30 Newton
   iterations a step changed nothing. Trapezoidal integration took a third of the time but
   stalled in three of ten loop runs, between 4.0 ms and 7.9 ms, and the unfinished runs were
   stopped. In the offset bench
   second-order gear took 2.1 s to 2.8 s a trial against 5.8 s, but stalled in three of 90
   samples and moved two offsets by 0.25 mV, so that bench keeps first-order gear. None of
   these was taken.

Netlist of the extracted core
   Magic writes every finger of the drawn core as a device: 124 MOS fingers, 68 of them dummies
   with all four terminals on vss or vdd, and 56 active ones. The whole loop therefore evaluated
   288 PSP devices a Newton iteration, 124 of them in the DAC core, which sits idle for most of
   the run. The models configuration now simulates a netlist that layout/reduce_netlist.py writes
   from Magic's: the shorted dummies (and the two shorted rppd runs) are dropped, and each set of
   parallel fingers becomes one device with ng fingers, the summed width and the summed junction
   areas and perimeters, as LVS merges them. A finger that Magic writes with as=0 gets the
   junctions that the kit's subcircuit gives it. Both steps are exact for the nominal circuit: a
   device with every terminal on one net carries no current or charge, and a PSP device with nf
   fingers is the parallel sum of its fingers. Every wire capacitance stays. In mismatch runs a
   merged device takes one draw for its whole area, which keeps the threshold sigma and gives the
   3 nm length and width terms their full size, slightly more than the average over the fingers.

   The tt loop then took 78 s against 126 s for 20 ms, in the same number of Newton iterations,
   and the electrode voltages of the two runs differed by at most 0.15 uV. Over a whole signoff
   run the pulse current and the DAC noise agreed with the earlier netlist to 1e-5 at every
   corner, the electrode error to 5e-4 and the supply current to 6e-5. The figures that are small
   differences of two simulations moved by their solver noise (the supply and ripple charge shifts
   by up to 0.0005 percentage points, the settling time by up to 2%, the overshoot from 0.26% to
   0.13% at tt). The kind-analog configuration still simulates Magic's own netlist, so its
   pulse-current row checks the reduction at every corner. The specification rows took 978 s
   against 1458 s, with one loop run stopped early by the stall below, 9 to 11 minutes a loop run
   against 14 to 17, and the comparator offset became the largest share (58 of about 137
   core-minutes).

Stalls at rising edges 4, 8 and 128
   With the merged netlist the agreement bench's loop at tt stopped at 7.9125 ms with 'Timestep
   too small' and 'trouble with node "clk"', while the other nine loop runs went through. The
   step fell to the smallest that ngspice allows, and 100 Newton iterations a step in place of
   ten stalled at the same point. Each option that ran this point through moved the
   stall elsewhere: with a 10 uV ``vntol`` the fast_hot agreement loop stopped at 125.1 ms, with
   that and a 100 pS gmin at 4.00625 ms, and with that and a 10 pA abstol at 125.1 ms and, in
   loop_full, at 7.9125 ms. These stalls, like most of the earlier ones in these notes (4.0, 4.006,
   7.91 and 125 ms), fell at the first step of a rising clk edge whose number from the first rise
   is 4, 8 or 128. ngspice holds the 976.5625 us period exactly (2^-10 s), but not the 100 us
   delay, and with that delay the pulse source's time within the period at the edge's breakpoint
   rounds to just under a whole period at edges 2, 4, 8 and 128 only. The loop decks' clock now
   first rises at 122.0703125 us (2^-13 s), which ngspice also holds exactly, so this arithmetic
   is exact at every edge, and the stall options stay as they were. The long run keeps its
   100 us delay, with which its recorded run went through.

   Repeating a stalled loop run in the agreement bench with another maximum step was tried
   first, but signoff voids a run whose command reports an ngspice error even when the repeat
   goes through.

CI under 30 minutes
   With the merged netlist and the exact clock delay, CI on a clean clone with an empty HOME
   took 1145 s on 2026-12-23: 998 s for the specification rows and 91 s for the planted faults
   of feedback_dac, with every row met, and 1233 s in the next run on the same sources apart
   from documents. The densities of the three loop runs stayed at 0.3125,
   0.3828 and 0.25, and their electrode errors moved by at most 0.013 mV. The 30 mismatch
   samples of the pulse current spanned 1.89 to 1.97 uA at tt against 1.89 to 1.95 uA before,
   because the dropped dummies and merged fingers take different random draws.

CI over 30 minutes again
   With every block extracted, the first clean-clone CI run took 1866 s and the next 2088 s, and
   the specification rows of the models configuration took 202 and 248 core-minutes, with eight
   runs at once throughout. The loop-type benches took 133 and 155 of them: with every block
   extracted a loop cycle takes about 2000 time points, about 950 at the falling clk edge (442 of
   them within 10 ns, the comparator's decision) and 800 at the rising edge, and 44% of the tried
   points are rejected. Looser truncation or tolerance in the loop decks stalled (see Stalls with
   every block extracted), so these were taken instead:

   - The offset search runs with trtol=12, a sixth less time, and its 90 offsets came out the
     same as with the default (``signoff sim`` of comparator_offset at the three corners, and the
     nominal runs and the comparator's own configuration).
   - The loop benches settle for 8 cycles in place of 16 before the 128 that are counted, and
     loop_full for 8 before its 32. The .ic starts the loop at Vref, which is lock, and a shorter
     stop time leaves the simulated path as it was. On the records of the last CI run the counted
     window 8 cycles earlier gives the same electrode error within 0.001 mV at every corner and
     the density within one count (0.3125 against 0.3203 at tt).
   - The configurations run side by side in ``make test``, the model bench runs its five circuit
     decks at once, and the agreement bench runs its offset search beside its loop.

   The hold bench went back to second-order gear with trtol=1: first-order gear ran it at every
   corner and crossing but took three times as long.

   The next clean-clone run took 2206 s, and its specification rows 258 core-minutes. Each run of
   the same bench took 20% to 30% longer than in the first run (a loop run 25 to 30 minutes
   against 19.5 to 22, the hold bench 4.9 core-minutes against 4.0), so the machine itself ran
   slower. The slowest loop run took 30.0 minutes, at its time-out, so the loop benches now have
   45 minutes, loop_full 40 and the agreement bench 55 (50 for its loop deck). CI under 30 minutes
   is not met in any of the three runs with every block extracted (1866 s, 2088 s and 2206 s).
   Its work is bound by throughput (eight runs at once from the first minute to the last), and
   the whole-loop runs are 62% of it. The next step is fewer time points at the comparator's
   decision and the clock edges in the loop decks without a new stall, which none of the trials
   above achieved.

Looser truncation in the loop decks
   Timed on the first 10 ms of the tt loop alone on the machine (ngspice's ``rusage``), the
   loop deck with first-order gear and the default trtol took 111 s of analysis: 21,673 accepted
   and 17,169 rejected time points, 3.1 Newton iterations a point and 87% of the time in device
   evaluation. Of about 2,100 points a cycle, 920 fall in the first 2 us after the rise of clk
   and 900 between 10 ns and 200 ns after the start of its fall (430 of them within the 10 ns of
   the comparator's decision). With first-order gear the time falls as trtol rises: 211 s at
   trtol=2, 166 s at 4, 96 s at 10 and 85 s at 14. 20 ns clock edges (117 s) and ``rshunt``
   (118 s) saved nothing, and ``chgtol=1e-13`` stalled at 1.59 ms.

   Second-order gear with trtol=1 took 52 s, but the whole tt loop stalled at 11.35 ms, as in the
   six stalls recorded before; with the default trtol it stalled at 3.54 ms, and with KLU as the
   linear solver all seven whole loops tried (three at 0.3 uA, three at 0.29 uA, loop_full at tt)
   stalled between 0.61 ms and 26.5 ms, and loop_powerup at tt at 2.0 ms. With clk driven
   straight from its source (1 mOhm in place of 1 kOhm) second-order gear stalled at the first
   falling edge, 30 ns into it, at tt and fast_hot alike. That short case shows what kind of stall this is: with 100
   Newton iterations a step it stalls at the same time, and with trtol=1000, which leaves the step
   to the Newton iterations alone, it runs through; so the truncation control drives the step
   down, not a Newton failure. 'Trouble with node' names the first node in ngspice's order that
   moved in the last iteration (clk, or reset_n once clk is pinned to its source), and at the
   last accepted point every node, the models' internal nodes included, lies within 10 uV of
   its rails.
   Replacing any one block by its schematic ran that case through, so no single device was
   found. Second-order gear stays out of the loop decks.

   The loop decks now run first-order gear at trtol=14. In ``signoff sim`` of the three loop
   runs, the three agreement runs and loop_full at tt, with ten runs on the 8 cores, each went
   through in 14 to 16.5 minutes (loop_full 6 minutes), with the same densities and one counts
   as the last CI run and electrode errors of 2.5214, 1.8963 and 3.1664 mV at tt, slow_cold and
   fast_hot against 2.521, 1.895 and 3.166 mV. loop_powerup keeps its own trtol=1.

CI under 30 minutes with every block extracted
   With the loop decks at trtol=14, CI on a clean clone with an empty HOME took 1675 s on
   2026-12-24: 1584 s for feedback_dac (1456 s for its specification rows, 127 s for its planted
   faults), with the other configurations beside it, every configuration SIGNOFF PASS and no open
   item. The loop bench's runs took 16 to 19 minutes among the others, against 25 to 30 before
   (loop 1000, 1149 and 949 s at tt, slow_cold and fast_hot, loop_full 422 s). The figures
   stayed: densities and one counts as before, electrode errors within 0.002 mV, the agreement's
   charge error 0.023%, 0.033% and 0.010% against 0.024%, 0.035% and 0.010%. The next clean-clone
   run, on the same sources apart from documents, took 1433 s (feedback_dac 1353 s). Earlier
   runs on the same sources varied by 18%, so a slower machine can still take CI near 30
   minutes.

Vref at 0.7 V
-------------

Model decks ran at the deck's own Vref
   The model and the agreement bench write their own decks, and ``.include header`` came ahead
   of the deck's lines. Once the benches took Vref from ``.param vref=1.0``, a row's
   ``at = {vref = 0.7}`` would have reached the header only, ahead of the deck's default, and
   ngspice takes the last ``.param`` of a name, so every 0.7 V model figure would silently have
   been the 1.0 V one. model/circuit.py now repeats the header's ``.param`` lines after the deck's
   own, just ahead of ``.end``, and the model prints the electrode voltage of its own pulse record
   (``model.vref_v``). tests/test_model_circuit.py runs ngspice on such a deck at 0.7 V and
   0.85 V. At tt the model's own offset search gave 0.375 mV at 0.7 V and 0.125 mV at 1.0 V, the
   same as ``comparator_offset`` with no mismatch at each.

Offset search fixed at 1.0 V
   The offset search set each trial level with ``alter vsolution dc = 1.0 + level``, which would
   have put the solution back at 1.0 V while the reference followed vref. The level is now a
   source of its own in series with the solution source, which stays at {vref}, so the search
   alters the level alone. With no mismatch at tt the search gives 0.125 mV at 1.0 V, as before.

Hold bench judged against a fixed 1.0 V
   The hold bench's measure compared the solution with a reference of 1.0 V written in
   benches/post.py, so at 0.7 V every decision would have counted as wrong. The deck now records
   the comparator's reference pin, and each decision is judged against the reference at that
   instant.

Hold bench stall at Vref 0.7 V
   At tt with Vref at 0.7 V, ``quantizer_hold`` stopped with 'timestep too small' at 8.91 ms,
   trouble with node clk, the same kind of stall as in the loop benches. With first-order gear
   added to its trtol=1 it ran through at all three corners at 0.7 V and 1.0 V, with no hold,
   capture or decision error (``signoff sim`` of a copy of the deck, 2026-12-24), and the bench
   now takes it.

Noise sweeps from 1 mHz
   The drift figures need the .noise spectra down to 1 mHz, so the DAC's sweep now starts at
   1/1024 Hz in place of 1/64 Hz and the comparator's at 1 mHz in place of 1 Hz. Both rows read
   the same point at 1 Hz. The model's fit of the DAC spectrum moved with the longer sweep, its
   exponent from 1.080 to 1.087 and its density at 1 Hz from 77.90 to 78.25 pA/sqrt(Hz) at tt,
   and ``model.sndr_db`` at tt from 66.81 dB to 66.54 dB. ``dac_noise.rms_pa`` now covers 1 mHz to
   1 Hz.

Leakage lost in the kickback
   A ``meas avg`` of the electrode source's current over whole clock periods read about 4 pA at
   tt, against -0.011 pA found later. The comparator kicks the electrode with spikes of about
   0.2 mA lasting nanoseconds, and the measure's sum over them does not cancel to a few pA. The
   leakage bench now integrates the source's current on a 1 nF capacitor through a controlled
   source, which takes the simulator's own steps, and reads the charge in the quiet low phase of
   the clock; consecutive periods agree within 0.002 pA. The capacitor needs ``.ic v(charge)=0``,
   without which the operating point was singular and fell back to a transient start.

Shunts in the leakage figure
   signoff's 1 pS gshunt alone reads V times 1 pS at the electrode. The leakage bench runs once
   with gshunt=0 and once with 1 pS. At tt the difference is 1.004 and 1.006 times V times 1 pS
   at 1.0 V and 0.7 V, so the electrode is one node. At fast_hot it is 1.26 and 1.36 times,
   because the shunt also pulls down a floating node inside the off DAC (mirror_out, from 3.50 V
   to 1.73 V at the operating point), and the off output cascode then sources about 0.2 pA less.
   The kit's PSP model takes no gmin (it carries its own 1e-15 S from drain to source), and gmin
   from 1e-15 to 1e-9 moved the figure by under 0.003 pA. The deck sets gmin=1e-15, so that a
   junction added later at the electrode, such as a pad's diode, would not hide behind it.

CI within 200 core-minutes
--------------------------

Hold bench at the default truncation tolerance
   The clean-clone CI run at the end of the Vref 0.7 V work took 202 core-minutes of benches, 25
   of them in the hold bench, about 8 minutes a corner at trtol=1. On first-order gear the
   default trtol runs the bench through: over 10 ms it took 77 to 90 s a run at the three
   corners and both Vref values and 83 s a run at the three crossings, against 195 to 200 s at
   trtol=1, every run with no hold, capture or decision error (``signoff sim`` of
   quantizer_hold, 2026-12-24). trtol=14 stalled at slow_cold at 8.42 ms, trouble with node clk.
   The bench now runs 10 ms in place of 20 ms. The electrode's pattern repeats every three
   periods, so the 8 counted cycles see each of its decisions at least twice.

Offset search with 2 mV steps
   The offset search stepped 4 mV out from zero before it bisected, about 6.0 trials a sample
   for a sigma of 1.8 mV. With 2 mV steps it takes about 5.3, and every level stays on the
   0.25 mV grid of the bisection, so the result is the same cell. At tt with 10 samples at each
   Vref (``signoff sim ... comparator_offset --corner tt --samples 10``, 2026-12-24), all 20
   offsets came out the same, 13 of them in 5 trials in place of 6, and the run took 401
   CPU-seconds against 443. The most trials rise from 8 to 11, for a threshold near the ends of
   the ±16 mV range.

Loop decks at reltol 3e-4
   A 20 ms probe of the tt loop with reltol 3e-4 in place of 1e-4 took 0.71 of the time with the
   same bits. Over the whole 134.8 ms run, with trtol=14 kept, it stalled ('timestep too small',
   trouble with node clk) at tt at 49.4 ms, and at 2.56 ms with Vref at 0.7 V, and at fast_hot at
   3.54 ms, and at 46.5 ms at 0.7 V (``signoff sim`` of loop, 2026-12-24). The loop decks keep
   the configuration's reltol. Alongside, the same loop runs at reltol 1e-4 took about 600
   CPU-seconds each and gave the figures of the last CI run (density 0.3125 and 0.25, electrode
   error 2.5214 and 3.1664 mV at tt and fast_hot, 2.6628 and 3.1673 mV at 0.7 V).

CI run with these changes
   CI on a clean clone with an empty HOME took 1243 s on 2026-12-24, 148 core-minutes of CPU in
   its child processes, every configuration SIGNOFF PASS and no open item (feedback_dac 1191 s:
   1087 s for its 52 specification rows, 104 s for its three planted faults). The offset sigmas
   at 1.0 V (1.65, 1.57 and 1.83 mV) and the loop and agreement figures are those of the runs
   before the change, and the hold bench found no error at any corner. The next clean-clone run,
   on the same sources apart from documents, took 1345 s and 160 core-minutes, with every row
   figure the same.

Temperature-flat gain mode
--------------------------

A slow mode edge added 4% to a pulse
   The first flat-mode circuit drove the flat mode's switch XM22 from the pin and the PTAT
   mode's switch XM21 from one inverter. On a 100 us edge of flat inside a pulse, XM22 turns on
   once the pin passes its threshold, about a volt before the inverter turns XM21 off, and for
   that part of the edge both strings conduct and R falls towards half. At fast_hot, where the
   modes' charges are 1,180.2 pC (PTAT) and 1,084.9 pC (flat), the pulse with a rising edge
   carried 1,209.8 pC and the one with a falling edge 1,230.9 pC, outside both (positions 1.31
   and 1.53 on a scale from 0 at the lower charge to 1 at the upper), though under 1.1 times the
   PTAT charge (1.043) (``signoff sim`` of dac_toggle, extracted core, 2026-12-24). Fix: both
   switches take their gates from two inverters in a row, flat_n for XM21 and flat_b for XM22,
   so that flat_b swings where flat_n crosses the second inverter's threshold and the overlap
   lasts only while flat_n finishes its own swing. On the schematic the positions became 0.476
   and 0.704 with a ratio of 0.976; on the extracted core, after the change of the next note,
   0.492 and 0.754 with 0.980.

An open flat pin read flat mode at tt
   The half-latch pull-down XM25 holds an open pin low only if the pin's inverter leaves flat_n
   high at the voltage that a leak sets. With the inverter at 1 um NMOS and 2 um PMOS, its
   threshold was 0.43 to 0.47 vdd over the process corners (ngspice DC sweep of the inverter
   alone), below the vdd/2 of the open-pin bench. The circuit then has a second stable state,
   the pin at vdd/2 with flat_n low and the pull-down off, and at tt the operating point took it:
   with flat on 100 MOhm from vdd/2 the core ran in flat mode (read-back +57.3 mV, 1.9139 uA),
   while slow_cold and fast_hot read PTAT mode (``signoff sim`` of dac_pulse at flat_open=1,
   extracted core, 2026-12-24). Fix: XM23 becomes 0.5 um by 1 um and XM24 4 um, which puts the
   threshold at 0.60 to 0.66 vdd (0.602 at ss, 3.0 V, 0 C; 0.663 at ff, 3.6 V, 70 C), so a pin
   at vdd/2 leaves flat_n high and only the low state is stable. The same bench then read PTAT
   mode at every corner (-57.4, -52.1 and -65.7 mV; 1.9246, 1.5985 and 2.4278 uA). A driven pin
   must now rise above 0.66 vdd to select flat mode; a pin driven to vdd through 10 kOhm does.

A differential measure on saved nodes
   ``meas tran ... avg v(xdac.r_ptat,xdac.r_flat)`` stopped the temperature bench with 'no such
   vector', because ``save`` keeps the two node voltages and not their difference. Each deck now
   forms the difference with ``let`` and measures that vector.

Drops to the mode tracks
   The mode nets reach their Metal4 tracks (flat, flat_n and flat_b, above the eleven core
   tracks) by Metal3 drops from below, which cross the span where drops from the PMOS block come
   down to the core tracks. The first drop of flat_n from the inverter's drain ran into the pbias
   drop (layout/dac_core.py stops on such a crossing); it now runs on Metal2 to the pull-down's
   gate and drops there. The planted fault lost_cascode_bias adds a vdd track, which moved from
   50 to 53, above the mode tracks.

The flat-mode string made the loop decks slow
   With the rsil string in the DAC core, a clean-clone CI run's loop decks each took over 22
   CPU-minutes, against about 10 before, and CI would have taken about 50 minutes. A 12 ms cut of
   the loop deck at tt took the same number of time steps as the core without the string (18,584
   against 18,593) and the same Newton iterations, but ngspice's ``rusage`` gave 21.7 s of matrix
   factoring against 5.3 s. The cause was in the extraction: signoff's extraction leaves each
   resistor run's body as a net of its own that touches no device, held to ground by 1e15 Ohm,
   with its area capacitance to vss and small couplings to its own pads, to the next body and to
   flat_b; the string added 42 such nets to the 7 of the rppd runs, and their factoring cost far
   more than their size. Replacing the rsil runs by ideal resistors changed nothing (75 s against
   77 s), and moving the mode nets' couplings to ground changed little (17.4 s against 19.5 s
   over a 3 ms cut, 14.3 s without the string); merging the body nets into vss brought the
   factoring over that cut back to 1.6 s. Fix: layout/reduce_netlist.py folds each body onto its own run's two terminals, half
   of each capacitor to each, the run found as the resistor whose two terminals the body couples
   to most; a dummy's body folds onto vss. Dropping the bodies outright would be closer to the
   physics, since the kit's resistor models carry the body's capacitance themselves (10.6 fF for
   a 110 um rsil run in an AC run, against 11.1 fF on the body net), but it took the netlist's
   wiring to 405 fF, under half of Magic's 960.5 fF, and signoff then refuses the netlist as not
   an extraction of the cell; the folded netlist keeps 910.5 fF and counts the body capacitance
   twice (about 0.5 pF along the rsil string). The 12 ms cut then took 7.1 s of factoring and
   84 s in all against 74 s for the core without the string, three runs side by side. The pulse
   current read the same to five digits at tt and fast_hot in both modes, and the enable
   settling moved by at most 0.04 us (``signoff sim`` of dac_pulse and dac_enable, extracted
   core, 2026-12-24). The DAC core's own configuration simulates Magic's netlist as it is, bodies
   and all.

Stalls on the mode nets
   With the resistor bodies folded, the next clean-clone CI run (1806 s, 168.6 core-minutes)
   lost three loop runs to 'timestep too small': loop at fast_hot at 34.79 ms ('trouble with
   node "flat"'), loop at slow_cold at 70.43 ms (clk) and the agreement loop at slow_cold at
   11.84 ms (reset_n); the other ten loop-type runs went through. Hand copies of the three decks,
   cut to just past each stop, stalled at the same points. A 100 fF wire on the flat pin ran two
   of them through but stalled the slow_cold loop at 13.79 ms, on node flat again. Two changes
   each ran all three through to 36 ms, 71 ms and 13 ms: a 1 pF load on the pin, and moving the
   mode nets' couplings to other nets onto vss at both ends. The mode nets hold still in every
   bench except the mode-change and power-up benches, so to the other net such a coupling is one
   to vss, and the most that a mode change could push through them is 30 fC against a 930 pC
   pulse. layout/reduce_netlist.py now does the second, for flat, flat_n and flat_b, and the
   benches keep the pin's 10 kOhm driver with no added load.

CI over 30 minutes with the flat mode
   With the stalls gone, the clean-clone CI run took 1832 s and 221.8 core-minutes, and every
   configuration signed off. By bench, in minutes of run time: loop 78.8 over five runs (15 to 17
   minutes each), agreement 47.6 over three, comparator_offset 43.5 over 120 samples, loop_full
   8.0, dac_ripple 7.3, loop_powerup 6.1, model 5.6 over five runs, quantizer_hold 5.2 and
   dac_pulse 4.8 over 192 runs. Nine loop-type runs of about 16 minutes on eight cores leave one
   to run on alone: the loop at Vref 0.7 V started at 782 s. On the first 12 ms of the tt loop,
   four decks side by side, the core without the flat mode took 80.9 s of analysis, the present
   core 93.3 s, the present core with its rsil runs as ideal resistors 85.0 s, and with the mode
   inverters as ideal sources 94.1 s: the 40 rsil devices cost about 9%, the mode logic nothing.

   reltol=3e-4 in the loop decks, tried again on this netlist (0.54 of the time over the first
   12 ms at tt with the same 13 bits), stalled six of the thirteen loop-type runs of the next CI
   run between 2.56 ms and 28.9 ms, as in Loop decks at reltol 3e-4 above, and that run was
   stopped. With reltol=2e-4, the first 40 ms of the eight long loop decks stalled two (the loop
   and the agreement loop at slow_cold, at 38.2 ms and 29.4 ms), and with reltol=3e-4 and a 1 pF
   load on the flat pin, four of eight stalled within 7.5 ms. The loop decks keep reltol=1e-4.

   The offset search now brackets each threshold to 0.5 mV in place of 0.25 mV, one trial fewer
   a sample (about 4.3 in place of 5.3 for a sigma of 1.8 mV). Each offset reads within 0.25 mV,
   which adds 0.14 mV rms in quadrature to a sigma of 1.65 mV, 0.4%. A check at tt with four
   samples ran (``signoff sim`` of comparator_offset, 2026-12-25). The flat-mode loop rows and
   the Vref 0.7 V loop rows now stand first among the project's rows.

   The next clean-clone run, with these changes, took 1740 s and 183.4 core-minutes, every
   configuration signed off and no loop run stalled (2026-12-25). Its runs took about as long as
   before, each bench's run time summed: loop 77.1 minutes, agreement 48.8, comparator_offset
   36.6 (43.5 before), loop_full 9.1. The CPU time that ``.ci/run`` prints moved by more than the
   runs did (221.8 against 183.4 core-minutes for run times summing to about 215 and 205
   minutes), so the 17 core-minutes left under the 200 core-minute budget are not a safe margin:
   the run before read 221.8 for nearly the same work.
   The flat-mode loop started at 587 s and the Vref 0.7 V loop at 813 s, and ended at 1406 s and
   1562 s. The next run, on the same sources apart from documents, took 1590 s and 186.5
   core-minutes, with every row's values the same.

Stall in the flat-mode loop at slow_cold
   ``make flat-loop`` on 2026-12-25 stopped the flat-mode loop at slow_cold at 8.91 ms, the first
   step of rising clk edge 9, with 'timestep too small' and 'trouble with node "clk"', the same
   kind of stall as in the notes above; the loop at fast_hot and both model runs went through.
   The record keeps the stopped run as it is (doc/flat_loop.rst), and the thirteen loop-type runs
   of the last two clean-clone CI runs went through with the same netlist and options.

Two make targets in one folder
   ``make vref-low`` and ``make flat-loop``, started together, both ran ``signoff sim`` of loop into
   its default folder, which each run empties first, so one wiped the other's runs. Each recorded
   run now has a folder of its own, build/recorded/SET/BENCH. The first ``make vref-low`` with the
   flat pin in the benches also ran every flat-mode row at 0.7 V, because ``--at vref=0.7``
   crosses with the rows' own ``flat = 1``; its runs now hold flat at 0 as well.

The gain drift plot stopped at signoff's verdict
   ``python doc/plots.py gain_drift`` runs the temperature bench once at flat = 0 and once at
   flat = 1, and signoff sim exits with 1 when a row misses, which the flat-mode rows do at flat =
   0 by design. The plot's runs now accept exit 1 and nothing else, and every figure that it draws
   is read from the runs' logs, which fails on a missing or garbled log.

Out-of-range flags
------------------

Fixed excursion currents missed full scale at fast_hot
   The model's excursions first stepped to 1.2 uA and -0.2 uA at every corner. At fast_hot the
   full scale is 1.21 uA, so 1.2 uA stayed in range, no word was flagged and the model bench
   stopped with 'no word of the excursion to 1.2 uA is flagged' (a run on the CI records of
   2026-12-25). The excursions are now 1.25 and -0.2 of each corner's own full scale, 1.2 uA and
   -0.19 uA at tt; the transistor run keeps 1.2 uA and -0.2 uA, at tt.

The flags rise beyond the ends, not inside them
   The plan expected each flag to rise about 0.3 nA inside its end. Without noise or offset the
   model's over-range flag first rises 1.21 nA above Q fs and the under-range flag 0.26 nA above
   zero, inside it. The comparator's offset moves both by offset / Rct, 2 nA per mV down in
   current (tests/test_out_of_range.py), and the noise moves them further apart, since a random
   early decision breaks a run of ones: with each corner's offset and one seed of its noise both
   flags rise beyond their ends: over_range 1.80, 1.55 and 2.31 nA above Q fs and under_range
   1.28, 1.34 and 1.28 nA below zero at tt, slow_cold and fast_hot (the model bench in the CI run
   of 2026-12-25 that took 1773 s).
   The datasheet states these thresholds; no design change follows, since inputs between Q fs and
   the threshold still hold the electrode.

A stray character read as a zero bit
   The stream bench that feeds the model's bitstream to the RTL read each line with ``$fscanf``
   into an int, and a line holding ``x`` came in as 0, so a garbled file would have run as a
   valid stream. It reads into a four-state integer now and stops on an unknown value or one
   other than 0 or 1, and on any line that is not a number.

Charge balance from the run's own currents
   The out-of-range bench takes Q as the charge that the IP delivered into the electrode over
   the window, read as the current into the solution's source, divided by the ones. With Q from
   the same run, the two sides of the balance differ only by what the IP's wire capacitance to
   ground takes and by the integration, and they agree within 0.03% (``make out-of-range``,
   2026-12-25). The run's content is the densities of 1 and 0 and the electrode's rates,
   -0.641 V/s at 1.2 uA and +0.524 V/s at -0.2 uA, 0.85 and 0.84 of the leak-free rates
   (Iin - Q fs) / Cdl and -Iin / Cdl, as the plan's review found for the leak through Rct.

CI time with the flags
   The clean-clone run with the flags took 1773 s and 196.3 core-minutes (2026-12-25), every
   configuration signed off and pending empty: 27 s under the 30-minute target and 3.7
   core-minutes under the 200 core-minute budget. The flags' own work is well under a
   core-minute (the new decimator cases, about 1 s of model a corner, some 6 s of unit tests);
   the run before them on the same benches took 1590 s and 186.5 core-minutes, and the planted
   faults took 162 s against 85 s for the four of the run before, although the new fault is one
   Icarus run of about a second. The margin under
   both targets is thinner than the machine's spread from run to run, and the levers that the
   plan names for the macro (the hold bench's length and tolerance, the loop decks' tolerance,
   the offset search's trials) are where it must be won back. The next clean-clone run, on the
   final sources (the decimator bench's cases regrouped into two tasks, comments and documents),
   took 1591 s and 189.5 core-minutes, and the last, with the testbenches sharing one instance of
   the decimator and one helper reading the cell's window, 1690 s and 195.2 core-minutes, with
   every row's value the same.
