Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first blocks met their
rows on the schematic (R10 to R14), once more before the comparator, retimer and down-shifter
were drawn (R15 to R19), before the temperature-flat gain mode was built (R20 to R24), and before
the out-of-range flags and the IP as one macro (R25 to R33; the rows on the flags are below, and
R26, R27 and R29 to R32, on the macro, are not built yet). Each
finding below was worked out by hand arithmetic or a behavioural model, and the plan was changed
before the work it concerns. No limit of the
specification was eased. The last column names the bench or row that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The PMOS-input StrongARM holds both outputs low while clk is high. A NAND SR latch takes
       that as its forbidden state and sets d on the same rising edge at which the retimer
       samples it, so every cycle becomes a one and the electrode runs away within a few cycles.
     - high
     - The comparator ends in a NOR SR latch, which holds its state while both inputs are low.
     - ``quantizer_hold`` (comparator loaded by the retimer) at every corner, rows
       ``quantizer_hold_errors`` and ``quantizer_capture_errors``; ``loop.density`` and
       ``loop.electrode_error_mv``.
   * - R2
     - A fixed 0.25 uA sine around 0.5 uA clips at slow_cold, where full scale is only about
       0.72 uA, and 0.9 uA is above full scale there.
     - high
     - Full scale is the corner's own pulse charge times the clock rate. The supply-current
       bench measures the pulse charge of a second DAC in the same deck and sets Iin to 0.9 of
       that full scale. The model's sine follows the same rule.
     - ``loop_full.idd_ua``; ``model.sndr_db`` at slow_cold, where the model bench prints the
       input peak as a fraction of the corner's own full scale (``model.input_peak_fs``, 0.75)
       and the full scale itself (0.796 uA).
   * - R3
     - With the pair's bulk at vss the voltage across R is Ut ln 8, not n Ut ln 8. An R sized
       with the slope factor gives about 1.44 uA at tt and 1.1 uA at slow_cold.
     - high
     - R is sized from I = Ut ln 8 / R times the output mirror ratio, with the typical pulse
       current near 1.9 uA so that the 0.81 to 1.29 spread stays in the window.
     - ``dac_pulse.current_ua`` at every corner; ``loop.density`` at tt.
   * - R4
     - The StrongARM kicks the vref pin at each falling edge. An electrode error taken against
       that pin can fail a healthy loop, and the kick acts as an offset of about 0.002 in
       density per mV.
     - medium
     - The loop bench takes the error against its own 1.0 V solution node, and every bench
       feeds vref through 10 kOhm with 100 pF. The comparator offset is measured through the
       loop's own source impedances.
     - ``loop.electrode_error_mv`` at every corner; ``comparator_offset.offset_mv``.
   * - R5
     - Nothing checked the down-shifter or the decimator's capture at transistor level. A weak
       shifter at slow_cold (1.08 V, ss, 0 C) would have passed every row.
     - medium
     - The loop bench loads bit_logic and clk_logic with the kit's flip-flop and counts the
       cycles where its captured bit differs from q.
     - Row ``loop_shifter_errors`` (at most 0) at every corner. ``make long_run``: the loop on
       transistors through the down-shifter and the decimator in d_cosim at tt (doc/long_run.rst:
       2079 samples, 0 capture errors, 0 failures, run on 2026-12-23).
   * - R6
     - Without a reset the retimer can power up with q set. With the clock parked high, en
       follows q and the DAC runs continuously, driving the electrode towards 1.9 V.
     - medium
     - The retimer has an asynchronous clear from reset_n, and en is q AND a delayed clk, so en
       is low whenever clk or reset_n is low.
     - ``loop_powerup`` at every corner (supply ramp with clk parked high for 2 ms, then low,
       then running), row ``powerup_early_enable``.
   * - R7
     - The comparator's 1/f noise is not gated by the DAC duty and reaches the reading through
       the cell admittance. With a pair sized only for offset the total SNDR falls to 55 to
       61 dB, while the locked SNDR row, which takes DAC noise only, still passes.
     - medium
     - The noise budget is split, 0.15 nA for the DAC and 0.12 nA for the comparator, which
       needs 10 um2 or more per input device.
     - ``comparator_noise.density_uv`` at every corner, row ``comparator_noise_density`` (at
       most 15 uV/sqrt(Hz) at 1 Hz): 7.65 to 8.41 uV/sqrt(Hz) in ``signoff run`` in CI on
       2026-12-23, schematic. The project's row ``model_sndr_total`` (``model.sndr_total_db`` at
       least 58 dB at every corner) adds the comparator's fitted .noise spectrum as threshold
       noise in the model.
   * - R8
     - The pulse-current spread had no mismatch term. A small core pair leaves about 15% of
       parts outside the window at each extreme corner.
     - medium
     - The pair is sized for a current sigma under 1.5%.
     - Row ``pulse_current_mismatch``: 30 samples of ``dac_pulse.current_ua`` at tt,
       slow_cold and fast_hot, every sample within 1.4 to 2.6 uA, on the extracted core. In
       ``signoff run`` in CI on a clean clone on 2026-12-23, on the merged netlist of the
       extracted core, the samples spanned 1.57 to 2.48 uA.
   * - R9
     - The settling window had no end, so a whole pulse would report its own turn-off, and
       "final" was undefined.
     - low
     - The search runs from en rising to en falling, and final is the mean over the last
       100 us of the pulse.
     - ``dac_enable.settle_us`` at every corner.
   * - R10
     - CI time. A loop corner takes 7 to 11 minutes and the 121-step offset staircase about a
       minute a sample. With 60 more offset samples, loaded by the retimer, and 60 pulse-current
       samples, CI would need about 54 minutes on 8 cores against its 30-minute aim.
     - high
     - The offset bench bisects for the threshold from -16 mV to 16 mV in seven short
       transients that keep the sample's mismatch, which leaves a 0.25 mV bracket in about 10.5
       clock periods a sample. A 30-sample corner takes about 12 minutes on 2 cores with the
       retimer as load. CI prints the run time of every configuration. The loop benches
       simulate a merged netlist of the extracted core (20 devices in place of 124), and CI on
       a clean clone took 1145 s on 2026-12-23.
     - ``comparator_offset.offset_mv`` at every corner (rows ``comparator_offset_sigma`` and
       ``comparator_offset_sigma_extremes``) and the CI log's times.
   * - R11
     - A dead zone taken over one output word measures the word's step. With no leak at all a
       16-cycle average shows flat steps of 6.25% and passes the 3% minimum, and at OSR 512 the
       0.2% word step lands the real 0.3% zone on the 0.5% maximum.
     - high
     - Each transfer point is the long-run density after at least 10 tau, over at least 2^16
       cycles, with input steps of at most 0.01% of full scale.
     - Model tests in tests/test_model_transfer.py and tests/test_model_loop.py (no leak gives no
       step wider than the input step, a discrete-time leak a = 0.8226 gives 9.72% against
       (1 - a) / (1 + a) = 9.735%), and rows ``model_dead_zone_osr16`` and
       ``model_dead_zone_osr512`` at every corner.
   * - R12
     - The decimator's rst_n has no source in the 1.2 V domain. A logic reset released before
       reset_n lets the first word integrate about 600 zeros from the held loop, so it reads a
       third of its settled value with valid high. A 1536-cycle long run also ends before the
       third frame leaves the output register.
     - medium
     - level_down gets a reset channel that drives the decimator's rst_n, valid stays low for
       the first frame after that release, and the long run lasts at least 2048 cycles.
     - Rows ``shifter_reset_errors`` and ``shifter_reset_delay`` from the level_down bench at
       every corner, the decimator bench's first-frame case (row ``decimator_bench_failures``),
       and ``make long_run`` over 2080 cycles (doc/long_run.rst: three settled words, valid low
       through the first frame, 0 failures, run on 2026-12-23).
   * - R13
     - The planned model fault could not fail a model row. A 22 um to 2.2 um slip in the output
       mirror's length multiplies the mirror ratio by 10 and fails the pulse current instead,
       and the model rescales to the new full scale.
     - medium
     - The DAC slip is chosen by its ``dac_noise`` result: at least 350 pA/sqrt(Hz) at 1 Hz with
       the pulse current still in its window.
     - The fault ``mirror_decade_slip``: the PMOS mirror devices drawn a decade smaller in W and
       L, in the schematic and the layout script, which keeps the pulse current and raises the
       DAC noise to 466 to 650 pA/sqrt(Hz) at 1 Hz. ``model.sndr_db`` falls to 53.5 to 54.3 dB
       at the three corners, with DRC clean and LVS matching (signoff sim on the patched,
       extracted core, 2026-12-23).
   * - R14
     - Once the DAC core is drawn, its benches simulate the extracted layout. A fault that
       patches only the schematic either leaves the simulated netlist as it was or breaks the
       layout match, so it would be caught by the wrong check or not at all.
     - medium
     - A fault in the drawn core patches the schematic and layout/dac_core.py together, and its
       ``build`` rebuilds the layout, so LVS still matches and the named row fails.
     - The faults check with ``lost_cascode_bias`` (failing ``supply_charge_shift``) and
       ``mirror_decade_slip`` (failing ``model_sndr``), each with LVS matching. The layout-only
       fault ``shorted_resistor_run`` fails ``pulse_current_extracted`` but is seen by LVS as
       well (design notes, A resistor run short is also an LVS error); in the comparator,
       ``comparator_detour`` is a layout-only fault that LVS does not see (R17).
   * - R15
     - CI time. The specification rows took about 137 core-minutes, the offset search 58 of them.
       An extracted comparator in every offset trial and all four blocks extracted in the loop
       benches could take CI past 30 minutes.
     - high
     - Every drawn block is simulated in the models configuration from a reduced netlist (shorted
       dummies dropped, parallel fingers merged). The offset search is the first bench to make
       faster, then the loop decks, never with fewer rows. The offset search runs at trtol=12
       in 2 mV steps, the loop decks at trtol=14 and the hold bench over 10 ms at the default
       trtol, with the same figures.
     - CI's printed time for each configuration and the CPU time of its child processes (README,
       Running it): 1243 s and 148 core-minutes on a clean clone on 2026-12-24, with the rows at
       Vref 0.7 V, every row at every corner.
   * - R16
     - The model writes its own decks with the corner's header first, so a deck's
       ``.param vref=1.0`` comes after a row's ``at`` value, and ngspice takes the last. Every
       0.7 V model figure (pulse, noise, offset, SNDR, wander) would silently be the 1.0 V one.
     - high
     - A command bench writes the corner's parameters after the deck's defaults, and the model
       prints the electrode voltage of its own pulse record.
     - Rows ``model_vref_low_readback`` (``model.vref_v``, 0.7 V at tt in CI, and at slow_cold
       and fast_hot in doc/vref_low.rst) and ``loop_vref_low_readback``; tests/test_model_circuit.py
       runs such a deck in ngspice at 0.7 V and 0.85 V. The model's own offset at tt reads
       0.375 mV at 0.7 V and 0.125 mV at 1.0 V, as ``comparator_offset`` with no mismatch does at
       each (``signoff sim``, 2026-12-24).
   * - R17
     - A 20 fF detour on a regenerative node gives 17 to 54 mV of offset, outside the search's
       16 mV, so the search fails to bracket and the planted fault counts as a broken run, not
       a caught one. 20 fF is also about 230 um of Metal1, no plausible slip.
     - high
     - The planted detour is about 16 um of Metal1, 1.15 fF on drain_p alone.
     - The fault ``comparator_detour`` in signoff/comparator.toml: the offset reads -6.4, -5.6 and
       -7.4 mV at tt, slow_cold and fast_hot, bracketed, against the row's -1 mV to +1 mV, with
       DRC clean and LVS matching.
   * - R18
     - 0.1 fF on each of two node pairs is 0.54 mV alone. With kickback into vref, the previous
       decision and the search's 0.25 mV grid, a healthy layout could read 0.6 mV and fail a
       0.5 mV band, and the fault would then catch nothing.
     - medium
     - The band on the extracted systematic offset is -1 mV to +1 mV, after the schematic's
       nominal offset was measured first.
     - The schematic reads +0.125 mV at all three corners (``signoff sim`` of comparator_offset
       with no mismatch); row ``comparator_systematic_offset`` on Magic's netlist of the drawn
       comparator; the wiring differences of drain_p/drain_n and out_p/out_n from
       layout/wiring_balance.py.
   * - R19
     - Two drift figures would measure the simulator. The kit's mismatch terms have no
       temperature coefficient, so a simulated offset drift only reweights a fixed mismatch, and
       signoff's 1 pS gshunt alone gives 0.7 pA of leakage at 0.7 V.
     - low
     - No offset drift run; the datasheet says why. The leakage bench sets gshunt=0.
     - benches/leakage.sp runs with gshunt 0 and 1 pS. At tt the difference is 1.004 and 1.006
       times V times 1 pS at 1.0 V and 0.7 V. At fast_hot it is 1.26 and 1.36 times, because the
       shunt also moves a floating node of the off DAC (design notes, Shunts in the leakage
       figure). Row ``electrode_leakage`` (stretch, fast_hot, both Vref values).
   * - R20
     - With ``flat`` open or near mid-rail both switches conduct: R about 30 kOhm and a 4 uA
       pulse against the 2.6 uA maximum, and the inverter draws tens of uA. ngspice's gshunt pulls
       an open node to 0 V, so every bench would read PTAT mode and pass.
     - high
     - A weak half-latch pull-down on flat (XM25, 0.5 um by 10 um, gate on flat_n), so an open
       pin reads low and a driven-high pin draws nothing. The pin's inverter has its threshold at
       0.60 to 0.66 vdd over the corners, so that a pin held at vdd/2 through a high resistance
       leaves flat_n high and the pull-down on: with the threshold at 0.45 vdd, the latch also
       held the pin high, and at tt the pin on 100 MOhm from vdd/2 read flat mode (+57.3 mV)
       (design notes, An open flat pin read flat mode at tt).
     - Rows ``open_flat_pulse_current`` and ``open_flat_readback`` (``dac_pulse`` with flat on
       100 MOhm from vdd/2, every corner) and ``open_flat_supply_current`` (``loop_full`` at tt
       under the same condition, within 5% of the 1.80 uA with flat driven low), which runs as
       ``make flat-open``, recorded in doc/flat_open.rst, to keep CI within its CPU budget.
   * - R21
     - The mode's CI cost: three flat-mode loop runs and a mode-change loop are four more runs of
       10 to 20 minutes, about 60 to 70 core-minutes with the DAC rows, about 8 more minutes on
       8 cores.
     - medium
     - One flat-mode loop and one model run at tt in CI; the loop and the model at slow_cold and
       fast_hot as ``make flat-loop``, recorded in doc/flat_loop.rst; the mode change as a short
       DAC bench, ``dac_toggle``.
     - CI's printed time for each configuration and the CPU time of its child processes (README,
       Running it): 1740 s and 183.4 core-minutes on a clean clone on 2026-12-25, after a run of
       1832 s and 221.8 core-minutes with the offset search's finer bracket (design notes, CI over
       30 minutes with the flat mode).
   * - R22
     - The modes differ by 0.6% at tt: a deck that never routes ``flat``, or a command bench that
       writes its default after the corner's value, passes every flat-mode row but the TC while
       testing PTAT mode.
     - medium
     - Every deck drives ``flat`` from ``.param flat=0`` through 10 kOhm (benches/flat_pin.inc),
       and each flat-mode deck prints v(r_ptat) - v(r_flat), about +57 mV in flat mode and
       -57 mV in PTAT mode at tt. The model prints the mode of its own pulse record.
     - A read-back row beside each flat-mode row's bench: ``flat_mode_readback``,
       ``flat_supply_readback_low`` and ``_high``, ``flat_ripple_readback``,
       ``flat_enable_readback``, ``flat_powerup_readback``, ``flat_dac_noise_readback``,
       ``flat_tc_readback``, ``flat_loop_readback`` and ``flat_model_readback``, each at least
       30 mV, and ``ptat_mode_readback`` at most -30 mV at the default. A deck whose flat source
       is removed leaves the pin to the pull-down, which reads PTAT mode and fails its row;
       tests/test_model_circuit.py shows that a row's flat = 1 is the model's deck's last
       ``.param flat``.
   * - R23
     - The TC budget as first written (Ut ln 8, rsil, switch) gives +205 ppm/K, outside ±150;
       the trial passes through the core's own second-order terms, which the plan did not name,
       and only tt was shown.
     - medium
     - Budget written line by line, TC measured at all three corners on the schematic before the
       layout was drawn: box TC 36.0, 6.6 and 68.7 ppm/K at tt, slow_cold and fast_hot, all
       falling with temperature (``signoff sim`` of dac_tc on the schematic core, flat = 1,
       2026-12-24), so the rppd centring segment was not needed. The flatness is a simulated
       nominal, since the kit gives rsil one TC at every corner.
     - Row ``flat_gain_temperature_coefficient`` (``dac_tc``, every corner, extracted core: 36.3,
       6.9 and 69.3 ppm/K in the CI run of 2026-12-25 that took 1740 s) and the planted fault
       ``swapped_mode_select``.
   * - R24
     - The switches are static, so a toggle changes R inside a pulse, not at the next one, and a
       slow edge holds both on; a toggle between pulses at tt, where the modes differ by 0.6%,
       could not fail.
     - low
     - Datasheet wording corrected; a short bench at fast_hot (8% apart) changes the mode inside
       a pulse with a 100 us edge, rising on one core and falling on another. With the flat
       mode's switch driven straight from the pin, both switches overlapped for about a volt of
       the edge and the changed pulses lay outside the two modes' charges; the switches now take
       their gates from two inverters in a row (design notes, A slow mode edge added 4% to a
       pulse).
     - Rows ``mode_change_rise_position``, ``mode_change_fall_position`` (between 0 and 1) and
       ``mode_change_ratio`` (under 1.1) at fast_hot.
   * - R25
     - The out-of-range bench's check used (Iin - Q fs) / Cdl as the electrode's rate. At -0.2 uA
       no pulse fires and the rate is -Iin / Cdl, 0.625 V/s, not -3.76 V/s; at 1.2 uA the leak
       through Rct makes the rate over cycles 9 to 40 about 0.87 of the formula. A healthy loop
       fails the 10% test.
     - high
     - The bench judges the charge balance over the window, Cdl dv/dt + v/Rct against
       d Q fs - Iin, with v against the solution node and Q the charge that the IP delivered in
       the same run over its pulses. The run measured rates of -0.641 V/s at 1.2 uA (0.85 of
       (Iin - Q fs) / Cdl) and +0.524 V/s at -0.2 uA (0.84 of -Iin / Cdl).
     - ``make out-of-range`` at tt on the extracted blocks (rows ``out_of_range_over_density``,
       ``out_of_range_under_density``, ``out_of_range_charge_balance``), recorded in
       doc/out_of_range.rst on 2026-12-25.
   * - R28
     - A flag judged on the word's two frames misses an excursion's edges. Leaving range
       mid-frame, the loop repays the lost charge with extra ones, so the next unflagged word
       reads 0.758 of full scale against 0.791; leaving at sample 0, the first unflagged word is
       0.44% of full scale high, about 20 times the noise that 58 dB allows.
     - high
     - A word is flagged when any of its two frames and the one before held no zero (or no one).
       In the model with a 1.93 uA pulse and no noise (tests/test_out_of_range.py), four frames
       at 1.25 of full scale leaving at phase 256 leave the first word that a two-frame flag
       passes 12.4% of full scale high; with the three-frame flag the first unflagged word lies
       within 0.001% of full scale at phases 0, 256 and 511, for both excursions. The word that
       closes just before the first saturated frame can read low, and the datasheet says so.
     - Decimator bench cases stepping in and out at phases 0, 256 and 511, the lone zero or one
       at phases 0 and 511, and a reset inside an out-of-range stretch, each with its count of
       flagged words (row ``decimator_flag_failures``); the planted fault ``flag_frame_before``;
       the RTL against the model on one bitstream (tests/test_decimator_model.py); row
       ``model_excursion_word_error`` at every corner.
   * - R33
     - The leaky loop makes a frame with no zero once the input is within about 0.3 nA of full
       scale (17 of 35 words flagged at Q fs - 0.1 nA in the model), so "the flag marks only
       inputs beyond full scale" is untrue.
     - low
     - The datasheet states each flag's threshold as the model finds it at each corner. The
       threshold moves with the comparator's offset by offset / Rct, 2 nA per mV, and the noise
       moves it further; with the corners' offsets and noise both flags rise beyond their ends
       (datasheet, Inputs outside 0 to Q fs).
     - The model bench's figures ``model.over_flag_beyond_na`` and ``model.under_flag_beyond_na``
       at every corner; tests/test_out_of_range.py checks the 2 nA per mV shift.
   * - D1
     - After reset the decimator's combs hold zero, so the first word of a constant density
       of 0.5 reads 65,536 where the settled word is 131,072. If valid pulses for that word, a
       user records half the current after every reset, and a model started from zero state
       agrees, so the bench alone would not see it.
     - medium
     - valid is a one-cycle strobe for settled words only, and stays low for the first
       512-sample frame after reset.
     - The ``first_frame`` case of tb/decimator_tb.sv (row ``decimator_bench_failures``), which
       checks that valid stays low through the first frame and first rises after 1024 samples,
       for one cycle, and the valid column of the long run.

Crossing runs
-------------

The signed-off corners pair slow devices with cold, low supply and high-resistance passives, and
fast devices with the opposite. Each block's shortest bench was also run once at the crossings
that the specification's ranges allow (slow and cold at 3.0 V with low-resistance passives, fast
and hot at 3.0 V, fast and hot at 3.6 V with high-resistance passives), with ``make crossings``
on 2026-12-23. Every row was met, the DAC rows on the extracted core. The only finding was a
solver stall in ``quantizer_hold`` at fast and hot with 3.0 V, cured as in the loop benches. The
table is in doc/crossings.rst.
