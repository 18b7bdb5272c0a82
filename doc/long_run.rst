Long run through the decimator
==============================

The whole loop on transistors, through the down-shifter and into the decimator's RTL in d_cosim,
at tt (3.3 V, 1.2 V logic supply, 27 C), over 2080 clock periods with a 0.3 uA cell current.
The DAC core is simulated from its extracted layout, in Magic's netlist as it was before the
models configuration moved to the merged netlist of the core; the comparator, the retimer, the
down-shifter and the kit's standard cells from their schematics. This run covers findings R5
and R12 of the design review.

:Command: ``make long_run`` (``signoff sim long_run/long_run.toml long_run --corner tt --samples 0 --out build/long_run``)
:Date: 2026-12-23, from 11:44 to 15:15 UTC on one core, beside the CI runs of the day
:Deck: benches/long_run.sp; figures from benches/long_run.py (tests in tests/test_long_run.py)
:Release: reset_n released at 1.2 ms, after the second rising clk edge
:Solver: second-order gear with ``trtol=1`` and ``gmin=1e-11``, the loop decks' options of that
  date. The deck has since taken the loop decks' first-order gear with ``trtol=14`` (see the
  design notes, Stalls with every block extracted and CI run time), and has not been run with it.

Result
------

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Judged against
   * - clk_logic samples after the release of reset (``cycles``)
     - 2079
     - at least 2048
   * - down-shifter capture errors (``capture_errors``), decimator input bit against the retimer's bit
     - 0
     - 0
   * - valid strobes, each with a settled word (``words``)
     - 3
     - one a 512-sample frame from the second frame on
   * - failures (``failures``): phase count, valid in a wrong cycle, or a word unlike the sinc2 of the retimer's bits
     - 0
     - 0
   * - words 1, 2 and 3
     - 82302, 82301, 82301
     - the reference sinc2 of the same bits
   * - bitstream density of those words (word / 512^2)
     - 0.31396, 0.31395, 0.31395
     - 0.3125 for 0.3 uA at the tt full scale of 0.960 uA (model)
   * - electrode error after 20 ms, highest and lowest
     - +2.36 mV, -1.02 mV
     - within 10 mV

valid stayed low through the first frame after the release, as the decimator's reset rule asks,
and every strobe came in the cycle after a frame closed. The density agrees with that of the
``loop`` bench in CI (0.313 over 128 cycles).
