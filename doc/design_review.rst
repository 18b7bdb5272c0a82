Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked out by hand
arithmetic or a behavioural model, and the plan was changed before design started. No limit of
the specification was eased. The last column names the bench or row that now covers the case.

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
     - ``loop_full.idd_ua``; ``model.sndr_db`` at slow_cold once the model is built.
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
     - Row ``loop_shifter_errors`` (at most 0) at every corner. The long run through the
       decimator waits for the decimator.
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
     - Open: comparator ``.noise`` and the project's row ``model.sndr_total_db`` come with
       the model (listed in signoff/pending).
   * - R8
     - The pulse-current spread had no mismatch term. A small core pair leaves about 15% of
       parts outside the window at each extreme corner.
     - medium
     - The pair is sized for a current sigma under 1.5%.
     - Open: a 30-sample stretch row on ``dac_pulse.current_ua`` (listed in signoff/pending).
   * - R9
     - The settling window had no end, so a whole pulse would report its own turn-off, and
       "final" was undefined.
     - low
     - The search runs from en rising to en falling, and final is the mean over the last
       100 us of the pulse.
     - ``dac_enable.settle_us`` at every corner.
   * - D1
     - After reset the decimator's combs hold zero, so the first word of a constant density
       of 0.5 reads 65,536 where the settled word is 131,072. If valid pulses for that word, a
       user records half the current after every reset, and a model started from zero state
       agrees, so the bench alone would not see it.
     - medium
     - valid is a one-cycle strobe for settled words only, and stays low for the first
       512-sample frame after reset.
     - Open: the decimator and its self-checking bench, which must check this case (listed in
       signoff/pending).
