Feedback DAC and quantizer
==========================

This IP is the feedback current DAC and the quantizer of a first-order continuous-time
delta-sigma potentiostat in IHP SG13G2. You connect it to the working electrode of an
electrochemical cell, and the cell's own charge-transfer resistance Rct and double-layer
capacitance Cdl (500 kOhm and 0.32 uF in the reference sensor, tau = 0.16 s) become the loop
filter. Once per 1024 Hz clock a StrongARM comparator compares the electrode with Vref. When the
electrode is below Vref, the DAC sources a 2 uA pulse into it for the clk-high half of the next
period. In lock the average DAC current equals the Faradaic current Iin, so the density of ones
in the bitstream is Iin / (Q fs), where Q is the charge of one pulse (about 0.94 nC at tt) and
Q fs is the full scale (about 0.96 uA at tt; both from the extracted DAC core's simulated pulse,
in the ripple bench and the model bench of the CI run of 2026-12-25 that took 1740 s). A sinc2 decimator on the 1.2 V supply turns the
bitstream into a 19-bit word at 2 Hz.

The DAC is a self-biased weak-inversion PTAT current source that is switched fully off between
pulses and restarts from zero through its start-up device at every pulse. A static pin, flat,
swaps its rppd resistor for an rsil string, which makes the conversion gain nearly flat in
temperature (see Gain modes). Cascodes in the core
and in the output keep the pulse charge independent of the 3.3 V rail, and return-to-zero gating
makes every pulse the same whatever the previous bit was. Every analog block and the hv logic
use sg13_hv devices.

.. code-block:: text

            vdd (3.0-3.6 V)                                  vdd_logic (1.2 V)
      clk --+--------------+-------------+                        |
            |              |             |                        |
       +----v-----+  d +---v----+ en +---v-----+  q     +---------v--+ bit_logic     +-----------+
       |comparator+--->|retimer +--->|dac_core |  ----->|level_down  +-------------->| decimator |-> word[18:0]
       |StrongARM |    |DFF, RTZ|    |PTAT core| clk -->| bit, clk,  +-clk_logic---->| sinc2/512 |-> valid
       |+ SR latch|    |  gate  |    |+ output |reset_n>| reset_n    +-reset_logic_n>|           |
       +-^----^---+    +---^----+    +----+----+        +------------+               +-----------+
         |    |            +- reset_n     | 2 uA pulses
         |    +- vref (0.7-1.0 V)         v
         +------------------------- electrode --+-- Rct --+-- solution
                                                +-- Cdl --+
                                                +-- Iin --+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - supply of the analog blocks and the hv logic
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - output stage of the down-shifter and the decimator
   * - clk
     - input
     - vdd
     - 1024 Hz, 50% duty, parked low when stopped
   * - reset_n
     - input
     - vdd
     - asynchronous clear of the retimer, so the DAC stays off until the first real decision
   * - vref
     - input
     - 0.7 to 1.0 V
     - comparator reference, expected through 10 kOhm with 100 pF to vss
   * - electrode
     - inout
     - about vref
     - DAC output and comparator input
   * - flat
     - input
     - vdd, static
     - gain mode: low or open, PTAT mode (rppd string); high, flat mode (rsil string); see Gain
       modes
   * - bit_logic
     - output
     - vdd_logic
     - retimed bit for the decimator
   * - clk_logic
     - output
     - vdd_logic
     - inverted clock, so the decimator samples at the falling edge of clk
   * - reset_logic_n
     - output
     - vdd_logic
     - reset_n shifted down, for the decimator's rst_n
   * - word[18:0]
     - output
     - vdd_logic
     - decimator word, the number of ones weighted by the sinc2 window, 0 to 262,144
   * - valid
     - output
     - vdd_logic
     - one clk_logic cycle high when a settled word is in word
   * - over_range
     - output
     - vdd_logic
     - set with word and held with it: one of the word's two frames or the frame before them held
       no zero, so the input lay beyond full scale and the electrode was not held; see Inputs
       outside 0 to Q fs
   * - under_range
     - output
     - vdd_logic
     - set with word and held with it: one of those frames held no one, so the input lay below
       zero

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply vdd_logic
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock
     -
     - 1024
     -
     - Hz
   * - Vref, and the solution that it holds
     - 0.7
     - 1.0
     - 1.0
     - V
   * - Input current Iin
     - 0
     -
     - Q fs
     - uA

Operation
---------

The comparator resets while clk is high and decides at the falling edge. Its NOR latch holds the
decision through the next reset, and the retimer takes it at the rising edge. The DAC pulse
starts when a delayed copy of clk rises after that edge and lasts until clk falls, so it ends at
the next decision. While reset_n is low, or whenever clk is low, the DAC is off, so a stopped or
parked clock never holds it on.

The full scale follows the corner's own pulse charge. It is about 0.80 uA at the slow corner
(ss, 3.0 V, 0 C) and 1.21 uA at the fast corner (ff, 3.6 V, 70 C), from the extracted core's
pulse in the model bench of the CI run of 2026-12-25 that took 1740 s, so you calibrate the
conversion gain once per part, for example with a known current.

The decimator samples bit_logic at each rising edge of clk_logic. It integrates twice and
differentiates twice at every 512th sample, so a constant density d gives a settled word of
d times 262,144. Its rst_n is reset_n shifted down by the down-shifter, so both domains leave
reset in the same clock cycle. The first word after the release covers only 512 samples of the
loop and is not flagged. valid is first high after 1024 samples and then every 512 samples, for
one clk_logic cycle each time. over_range and under_range change at the same clk_logic edge as
word, and hold with it until the next word; they stay low from reset until the first valid word.
Take all three on the cycle in which valid is high, or at any time before the next word.

Vref from 0.7 V to 1.0 V
------------------------

You can set Vref anywhere from 0.7 V to 1.0 V with no change to the circuit. The solution follows
Vref, and the loop holds the electrode at it. At 0.7 V the comparator's PMOS input pair and the
DAC's output cascode have 0.3 V more headroom than at 1.0 V, so the conversion gain, the offset
and the noise stay where they are. The table gives the rows at both ends. Figures at 1.0 V and at
tt come from the CI run of 2026-12-25 that took 1740 s; the comparator offset at slow_cold and
fast_hot is the row that carries the specification's tt row to both extremes, at 1.0 V. The loop and model figures at slow_cold and fast_hot at
0.7 V come from ``make vref-low`` (doc/vref_low.rst), since CI runs them at tt alone. Every bench
prints the Vref that it ran at, read from a node, and the model prints the electrode voltage of
its own pulse record, so a 0.7 V figure cannot silently be a 1.0 V one.

.. list-table:: Rows at Vref 1.0 V and 0.7 V, extracted blocks and the model
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 1.0 V
     - tt, 0.7 V
     - slow_cold, 1.0 V
     - slow_cold, 0.7 V
     - fast_hot, 1.0 V
     - fast_hot, 0.7 V
   * - Pulse current, uA
     - 1.4 to 2.6
     - 1.925
     - 1.925
     - 1.598
     - 1.598
     - 2.428
     - 2.428
   * - Comparator offset sigma, 30 samples, mV
     - < 5
     - 1.64
     - 1.69
     - 1.51
     -
     - 1.80
     -
   * - Comparator noise at 1 Hz, uV/sqrt(Hz)
     - <= 15
     - 7.94
     - 7.96
     - 7.63
     - 7.67
     - 8.38
     - 8.40
   * - Electrode error over 128 cycles, mV
     - <= 10
     - 2.55
     - 2.66
     - 1.91
     - 1.95
     - 3.12
     - 3.12
   * - Bitstream density at 0.3 uA
     - 0.255 to 0.345 at tt
     - 0.3125
     - 0.3125
     - 0.383
     - 0.383
     - 0.250
     - 0.250
   * - Model SNDR, DAC noise, dB
     - >= 58
     - 66.58
     - 66.58
     - 66.70
     - 66.70
     - 66.99
     - 66.99
   * - Model SNDR with the comparator's noise, dB
     - >= 58
     - 64.11
     - 64.12
     - 63.17
     - 63.00
     - 65.01
     - 65.22

Gain modes: PTAT and temperature-flat
-------------------------------------

The static pin ``flat`` (vdd level) chooses the resistor under the core's pair, and with it how
the conversion gain moves with temperature.

- flat low: the rppd string, and the PTAT current that the specification names. The pulse charge
  rises about 3,080 ppm/K, so a reading drifts 0.3%/K unless you calibrate it against
  temperature. Every row of the specification is judged in this mode.
- flat high: an rsil string of 40 runs. The voltage across R is Ut ln 8, which rises about
  3,330 ppm/K at 300 K, and rsil rises about 3,100 ppm/K, so the current is nearly flat. The
  pulse charge's box TC over 0, 27 and 70 C is 36, 7 and 69 ppm/K at the tt, slow_cold and
  fast_hot process and supply (extracted core, CI run of 2026-12-25 that took 1740 s), against
  about 3,080 ppm/K in PTAT mode.
- flat open: a weak half-latch pull-down holds an open pin low, so an open pin reads PTAT mode.
  The pin's inverter switches at 0.60 to 0.66 vdd over the corners (an ngspice DC sweep of the
  inverter alone on the schematic, design notes), so a pin held near half the supply through a
  high resistance also reads PTAT mode; drive the pin to vdd, or above 0.66 vdd, for flat mode.

The flatness is a simulated nominal. The kit gives rsil one temperature coefficient at every
corner and moves only its sheet resistance, so a part's TC may differ from these figures by what
the kit does not model. The modes' pulse currents lie within 0.6% of each other at tt, and flat
mode's full scale follows rsil's sheet resistance rather than rppd's, so you calibrate the gain
once in the mode that you use.

The switches that pick the strings are static, so a change of ``flat`` changes R at once, inside
a pulse if one is on, and a slow edge holds both switches partly on while it passes. Change the
mode with reset_n low, or discard the next two decimator words: a change in the middle of a frame
mixes two gains in one word. At fast_hot, where the modes differ by 8%, a pulse in which the
pin rises or falls over 100 us carries a charge between the two modes' charges and under 1.1
times PTAT mode's (rows ``mode_change_*``).

Every flat-mode bench prints v(r_ptat) - v(r_flat), the voltage between the two strings' low
ends while a pulse runs: about +57 mV at tt in flat mode, where the unused rppd string's low end
rises to the pair's source, and about -57 mV in PTAT mode. A row beside each flat-mode row holds
it, and the model prints the mode of its own pulse record, so a flat-mode figure cannot silently
be a PTAT-mode one.

The table gives the rows in both modes. Figures come from the CI run of 2026-12-25 that took
1740 s, and the flat mode's loop and model figures at slow_cold and fast_hot from ``make
flat-loop`` (doc/flat_loop.rst), since CI runs them at tt alone. There the loop at slow_cold
stopped at 8.91 ms with ngspice's 'timestep too small' at a rising clk edge, the numerical stall
that the design notes follow through the loop benches, so it gave no figure; its model rows were
met. With the pin on 100 MOhm from
vdd/2 the core reads PTAT mode at every corner (-57.4, -52.1 and -65.7 mV, 1.925, 1.598 and
2.428 uA), and the whole loop's supply current at tt is 1.802 uA, as with the pin driven low
(``make flat-open``, doc/flat_open.rst).

.. list-table:: Rows in both modes, extracted blocks and the model
   :header-rows: 1

   * - Figure
     - Limit
     - tt, PTAT
     - tt, flat
     - slow_cold, PTAT
     - slow_cold, flat
     - fast_hot, PTAT
     - fast_hot, flat
   * - Pulse current, uA
     - 1.4 to 2.6
     - 1.925
     - 1.913
     - 1.598
     - 1.672
     - 2.428
     - 2.232
   * - Pulse current, 30 mismatch samples, uA
     - every sample 1.4 to 2.6
     - 1.876 to 1.962
     - 1.873 to 1.949
     - 1.555 to 1.632
     - 1.634 to 1.706
     - 2.372 to 2.469
     - 2.191 to 2.269
   * - Pulse charge shift, 3.0 V to 3.6 V, %
     - < 1
     - 0.104
     - 0.104
     - 0.139
     - 0.141
     - 0.089
     - 0.088
   * - Pulse charge shift, 100 mV 1 MHz ripple, %
     - < 1
     - 0.0059
     - 0.0060
     - 0.0109
     - 0.0108
     - 0.0054
     - 0.0056
   * - Settling to 1% after enable, us
     - <= 20
     - 5.54
     - 5.60
     - 6.58
     - 6.54
     - 4.84
     - 5.05
   * - Enable overshoot, %
     - <= 10
     - 0.13
     - 0.22
     - 0.22
     - 0.13
     - 0.15
     - 0.16
   * - Current error after a supply ramp, %
     - <= 1
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - DAC output noise at 1 Hz, pA/sqrt(Hz)
     - <= 150
     - 77.6
     - 77.1
     - 68.7
     - 71.5
     - 90.7
     - 83.8
   * - Box TC of the pulse charge over 0, 27 and 70 C, ppm/K
     - flat mode within -150 to +150
     - +3,083
     - +36
     - +3,093
     - +7
     - +3,075
     - +69
   * - Mode read-back v(r_ptat) - v(r_flat), mV
     - PTAT <= -30, flat >= 30
     - -57.4
     - +57.3
     - -52.1
     - +52.3
     - -65.7
     - +65.4
   * - Bitstream density at 0.3 uA
     - 0.255 to 0.345 at tt
     - 0.3125
     - 0.3125
     - 0.383
     - stalled
     - 0.250
     - 0.266
   * - Electrode error over 128 cycles, mV
     - <= 10
     - 2.55
     - 2.49
     - 1.91
     - stalled
     - 3.12
     - 3.24
   * - Model SNDR, DAC noise, dB
     - >= 58
     - 66.58
     - 66.87
     - 66.70
     - 66.91
     - 66.99
     - 67.15
   * - Model SNDR with the comparator's noise, dB
     - >= 58
     - 64.11
     - 64.16
     - 63.17
     - 63.39
     - 65.01
     - 64.57

.. figure:: gain_drift.png

   Pulse current against temperature at the three corners' process and supply, in PTAT mode
   (solid) and flat mode (dashed), extracted core, from the temperature bench (``python
   doc/plots.py gain_drift``, which ``make plots`` also runs, 2026-12-25). The legend on the right
   gives the pulse current's slope from 0 to 70 C; the rows hold the box TC of the pulse charge.

Inputs outside 0 to Q fs
------------------------

The loop holds the electrode at Vref only while 0 < Iin < Q fs. Beyond full scale every bit is
one: the DAC delivers Q fs, the rest of Iin discharges Cdl, and the electrode leaves Vref towards
-(Iin - Q fs) Rct with the cell's tau, 0.16 s in the reference sensor. Below zero every bit is
zero and the electrode rises towards -Iin Rct. While the input stays out of range, the cell's
potential is not held, and the word pins at full scale (or zero) like a valid reading. On the
extracted blocks at tt, 1.2 uA (1.25 of full scale) took the electrode 29 mV below Vref in the
40 cycles from lock, falling at 0.64 V/s over the last 32 of them, and -0.2 uA took it 24 mV
above, rising at 0.52 V/s (``make out-of-range``, doc/out_of_range.rst, 2026-12-25). Both rates
are about 0.85 of the leak-free ones, (Iin - Q fs) / Cdl and -Iin / Cdl, as the leak through Rct
predicts, and the electrode's charge balance holds within 0.03%.

The decimator flags such words. over_range is set with a word when one of the two frames that the
word spans, or the frame before them, held no zero; under_range when one of them held no one. The
frame before counts because after an excursion the loop repays the electrode's lost charge with
extra ones (or zeros), which biases the next word. Five or six words of an excursion of four frames
carry a flag, and the first unflagged word after it lies within 0.020% of full scale of the settled
words before it at every corner, about two words' noise (row ``model_excursion_word_error``, the
worst of excursions to 1.25 and -0.2 of full scale leaving at phases 0, 256 and 511, in the model
with each corner's pulse, offset and noise, CI run of 2026-12-25 that took 1773 s). Judged on the
word's two frames alone, the first word passed after an excursion leaving at phase 256 read 12% of
full scale high (design review, R28). The word that closes just before the first saturated frame
holds part of the excursion and is not flagged: it reads between the earlier input and full scale
(or zero). An excursion whose run of equal bits, with the repayment after it, covers no whole frame
is not flagged at all, as for 440 cycles at 1.25 of full scale entering at phase 0, 256 or 511 in
the model (tests/test_out_of_range.py); its words hold its charge less what leaked through Rct, as
for any input. A run of 1023 equal bits always covers a frame, and 1100 cycles at 1.25 of full scale
were flagged at all three phases.

Each flag rises where a frame first holds no opposite bit, which depends on the comparator's
offset, since the leak through Rct at the offset moves the loop's real ends by offset / Rct
(2 nA per mV), and on its noise. The model finds these thresholds, with each corner's offset and
one seed of its noise, each distance positive beyond the end:

.. list-table:: Where each flag first rises, model, one noise seed (CI run of 2026-12-25, 1773 s)
   :header-rows: 1

   * - Corner
     - Full scale
     - over_range rises above Q fs by
     - under_range rises below zero by
     - First unflagged word after an excursion
   * - tt
     - 0.958 uA
     - 1.80 nA
     - 1.28 nA
     - 0.017% of full scale
   * - slow_cold
     - 0.794 uA
     - 1.55 nA
     - 1.34 nA
     - 0.017% of full scale
   * - fast_hot
     - 1.209 uA
     - 2.31 nA
     - 1.28 nA
     - 0.020% of full scale

Between full scale and the over-range threshold the loop still holds the electrode, and the word
reads at or near full scale unflagged; the same holds below zero down to the under-range
threshold.

To recover, bring the input back into range. No reset is needed: the loop repays the lost charge
and locks again. The repayment takes about tau times the excess current over the margin that the
new input leaves, which by hand is about 60 cycles after a long stretch at 1.2 uA and 110 cycles
after one at -0.2 uA, back at 0.3 uA at tt. The flags clear by the third word after the last
saturated frame.

Performance
-----------

The table holds every row of the specification and the project's own rows. Figures marked
"extracted" simulate the drawn blocks with their extracted capacitances. In the whole-loop and
block benches each block is Magic's extraction with the shorted dummies dropped and the parallel
fingers merged, which gives the same circuit in fewer devices. Each resistor run's body, which the
extraction leaves as a net that touches no device, is folded onto the run's two terminals, and in
the DAC core the couplings of the static mode nets (flat, flat_n, flat_b) go to vss; both keep the
loop benches' solver quick and free of stalls, and the design notes give their sizes. Each block's
own configuration simulates Magic's netlist as it is. The wire loads between the blocks are still estimates, since
the top level is not drawn. "model" figures come from the Python loop model of the modulator,
fed at each corner with the pulse, the .noise spectra, the comparator offset and the decision
noise simulated at that corner. Every noise figure is a .noise estimate of the continuously
biased circuit and takes no credit for power cycling, because ngspice's devices are silent in
transient. The SNDR rows are the worst of eight fixed noise seeds, and the model bench prints
their mean and spread beside them. Where the table marks a whole-loop or hv-logic row
"schematic", signoff counts the run as schematic because the kit's standard cells behind the
down-shifter (the decimator's first flip-flop and reset buffer) come from their SPICE netlists,
while the project's four blocks in those runs are extracted.

Decision noise
~~~~~~~~~~~~~~

A StrongARM decision also carries the wideband noise of its integration phase, which the
comparator's .noise from 1 Hz up does not hold. The model bench estimates it from one decision
at the corner (benches/comparator_decision.sp, extracted comparator loaded by the retimer):

- The gain A at the decision is the drains' peak difference over the input, at 1 mV of input.
- The capacitance C that the pair charges follows from the drains' common-mode slope, once as
  drawn and once with 2 fF added to each drain: C = 2 fF times the slower slope over the
  difference of the slopes.
- The drains' reset noise (2 kT / C, differential) and the pair's channel noise integrated on C
  over the integration time (4 kT gamma / (A C), with gamma = 1, above the 0.6 to 0.9 of weak
  to strong inversion) are referred to the input through A.

The sum is added to the comparator's .noise as white threshold noise, one independent sample a
decision, in ``model.sndr_total_db``.

.. list-table:: Decision noise, from the model bench of the CI run of 2026-12-24 that took 1243 s, extracted comparator
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Gain at the decision A
     - 8.64
     - 10.7
     - 6.90
   * - Integration capacitance C, fF
     - 19.8
     - 16.0
     - 29.2
   * - Integration time, ns
     - 9.0
     - 10.3
     - 9.3
   * - Reset noise, uV rms
     - 75
     - 64
     - 83
   * - Channel noise, uV rms
     - 311
     - 297
     - 307
   * - Decision noise, uV rms
     - 320
     - 304
     - 318

At tt, with the comparator still simulated from its schematic, adding it took
``model.sndr_total_db`` from 66.80 dB to 63.99 dB (design notes, Decision noise of the
comparator).

.. include:: rows.rst

Drift and noise of a reading
----------------------------

A still input current should give a still reading. The table lists what moves it, each in its
own unit and in pA at the input, at tt unless it says otherwise. Figures come from the CI run of
2026-12-25 that took 1740 s. The model figures are for a still 0.3 uA input over 1000 s of 2 Hz
readings, averaged over 16 noise seeds, with the DAC's and the comparator's .noise from 1 mHz and
the decision noise, all simulated on the extracted blocks at the corner. Full scale is 0.958 uA
at tt in PTAT mode and 0.952 uA in flat mode.

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - Source
     - Own unit
     - At the input
     - Run and source
   * - Conversion gain, box TC of the pulse charge over 0, 27 and 70 C, PTAT mode
     - +3,083 ppm/K at tt, +3,093 at slow_cold, +3,075 at fast_hot process and supply
     - -925 pA/K at a 0.3 uA reading, -2,950 pA/K at full scale
     - ``dac_tc``, extracted core
   * - Conversion gain, box TC of the pulse charge over 0, 27 and 70 C, flat mode (a simulated
       nominal)
     - 36 ppm/K at tt, 7 at slow_cold, 69 at fast_hot process and supply
     - 11 pA/K at a 0.3 uA reading, 34 pA/K at full scale
     - ``dac_tc`` at flat = 1, extracted core
   * - Leakage at ff and 70 C, DAC held off, comparator clocked, gshunt = 0
     - -3.11 pA at Vref 1.0 V, -5.43 pA at 0.7 V (2.6 and 4.5 ppm of the 1.21 uA full scale there)
     - the same
     - ``leakage``, extracted blocks
   * - Allan deviation at tau 1 s, 10 s and 100 s, Vref 1.0 V
     - 52, 34 and 36 ppm of full scale
     - 49.5, 32.7 and 34.9 pA
     - ``model``
   * - Allan deviation at tau 1 s, 10 s and 100 s, Vref 0.7 V
     - 52, 34 and 37 ppm of full scale
     - 49.8, 32.8 and 35.1 pA
     - ``model``
   * - Allan deviation at tau 100 s with the white noise alone, Vref 1.0 V and 0.7 V
     - 4.5 ppm of full scale at both
     - 4.35 and 4.33 pA
     - ``model``
   * - Noise of a reading from 1 mHz to 1 Hz, rms, Vref 1.0 V and 0.7 V
     - 103 ppm of full scale at both
     - 98.2 and 98.6 pA
     - ``model``
   * - Comparator offset, 30 samples, untrimmed
     - sigma 1.64 mV at 1.0 V and 1.69 mV at 0.7 V, systematic 0.25 mV
     - sigma 3.3 nA and 3.4 nA, systematic 0.5 nA
     - ``comparator_offset``, extracted comparator

In PTAT mode the gain follows the PTAT current, so you calibrate it against temperature, or hold
the part at a known temperature; in flat mode it moves by under 0.5% over 0 to 70 C, a simulated
nominal (see Gain modes). A reading's offset is the comparator's offset over the cell's Rct (500 kOhm
here), a fixed error of each part that a zero-current calibration removes. Its drift is not
simulated, because the kit's mismatch terms carry no temperature coefficient, and a simulated
offset drift would only reweight a fixed mismatch. The leakage is the electrode current of the
whole IP held idle, in the sign of the measured current, so it adds to a reading as it stands.
The configuration's 1 pS shunt from every node to ground alone would read V times 1 pS, so the
leakage bench runs without it. Below 10 s the Allan deviation falls as white noise does, and above
it the flicker noise of the DAC and the comparator holds it near 35 pA, about eight times what
the white noise alone leaves at 100 s. Apart from the leakage, Vref moves none of these figures by
more than 1%.

.. figure:: allan_deviation.png

   Allan deviation of the 2 Hz readings at tt against tau, model fed with the extracted blocks'
   .noise, at Vref 1.0 V and 0.7 V (``make plots``, 2026-12-25).

Curves
------

The curves are generated by doc/plots.py (``make plots``), which runs the benches and the model
itself; the curves below come from its run of 2026-12-25 on the extracted blocks, in PTAT mode.

.. figure:: pulse_enable.png

   DAC output current after enable at the three corners, extracted core, output held at
   1.0 V (dac_pulse bench).

.. figure:: pulse_mismatch.png

   Pulse current of 30 mismatch samples at each corner, extracted core, with the 1.4 uA to
   2.6 uA window.

.. figure:: dac_noise.png

   DAC output current noise from .noise of the enabled, extracted core.

.. figure:: model_spectrum.png

   Model output spectrum at tt with a half-scale 0.125 Hz input, 2^18 cycles, Hann window.

.. figure:: dc_transfer.png

   Noise-free DC transfer of the model at OSR 16 (32 Hz clock) and OSR 512, as density less
   input. The flat steps are the dead zones of the leaky loop. At 32 Hz each pulse moves the
   electrode by about 100 mV, so the mean electrode voltage, and with it the current through
   Rct, follows the input, which gives the sloping gain error.

Layout
------

Every analog block is drawn by its own script in layout/ from the kit's PCells. The DAC core's
1:8 pair is a common-centroid array with dummies and a guard ring, with no Metal4 over any unit's
gate, the PMOS mirror and output devices share one interdigitated row with end dummies, and the
five resistor runs lie between two dummy runs. The flat mode's 40 rsil runs of 110 um stand in a
column of their own between two dummy runs, and each string's switch sits beside its low end. The comparator's input pair is two rows of four
fingers a side in ABBA/BAAB order with end dummies, and its latch, regeneration pair and reset
switches are mirror images about the pair's axis, so the wiring of drain_p and drain_n, and of
out_p and out_n, matches within 0.1 fF. The retimer and the down-shifter are rows of PMOS over
NMOS, the down-shifter's PMOS in their own n-well on vdd_logic. The README's Layout section
lists each block's size, wiring capacitance, DRC and LVS.

.. figure:: dac_core_layout.png

   DAC core layout, generated from the GDS by layout/plot_layout.py.

.. figure:: comparator_layout.png

   Comparator layout, generated from the GDS by layout/plot_layout.py.

Long run
--------

The loop on transistors through the down-shifter and the decimator's RTL, over 2080 clock periods
at tt with 0.3 uA, gave three settled words (82302, 82301, 82301, a density of 0.3140) equal to
the reference sinc2 of the retimer's bits, no capture error and no failure (``make long_run``,
2026-12-23, extracted DAC core, other blocks from their schematics; see doc/long_run.rst). It has
not been run again with every block drawn, nor since the decimator gained its range flags, which
left the word's logic as it was.

Limitations
-----------

- Each analog block is drawn on its own, and the top level is not. The wires between the blocks
  are estimated loads in circuits/feedback_dac.spice.
- The decimator passes the stock OpenROAD flow on its own. It is not yet placed beside the
  analog blocks.
- The comparator's offset drift is not simulated, since the kit's mismatch terms carry no
  temperature coefficient.
- The conversion gain is untrimmed. In PTAT mode it lies about 17% below its typical value at the
  slow corner and 26% above it at the fast corner, as the PTAT current does; in flat mode about
  13% below and 17% above.
- Flat mode's low temperature coefficient is a simulated nominal: the kit gives rsil one TC at
  every corner.
