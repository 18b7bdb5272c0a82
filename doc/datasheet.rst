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
in the ripple bench and the model bench of the CI run of 2026-12-24 that took 1243 s). A sinc2 decimator on the 1.2 V supply turns the
bitstream into a 19-bit word at 2 Hz.

The DAC is a self-biased weak-inversion PTAT current source that is switched fully off between
pulses and restarts from zero through its start-up device at every pulse. Cascodes in the core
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
pulse in the model bench of the CI run of 2026-12-24 that took 1243 s, so you calibrate the
conversion gain once per part, for example with a known current.

The decimator samples bit_logic at each rising edge of clk_logic. It integrates twice and
differentiates twice at every 512th sample, so a constant density d gives a settled word of
d times 262,144. Its rst_n is reset_n shifted down by the down-shifter, so both domains leave
reset in the same clock cycle. The first word after the release covers only 512 samples of the
loop and is not flagged. valid is first high after 1024 samples and then every 512 samples, for
one clk_logic cycle each time.

Vref from 0.7 V to 1.0 V
------------------------

You can set Vref anywhere from 0.7 V to 1.0 V with no change to the circuit. The solution follows
Vref, and the loop holds the electrode at it. At 0.7 V the comparator's PMOS input pair and the
DAC's output cascode have 0.3 V more headroom than at 1.0 V, so the conversion gain, the offset
and the noise stay where they are. The table gives the rows at both ends. Figures at tt come from
the CI run of 2026-12-24 that took 1243 s. The loop and model figures at slow_cold and fast_hot at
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
     - 1.929
     - 1.929
     - 1.602
     - 1.602
     - 2.435
     - 2.435
   * - Comparator offset sigma, 30 samples, mV
     - < 5
     - 1.65
     - 1.69
     -
     -
     -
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
     - 2.52
     - 2.66
     - 1.90
     - 2.02
     - 3.17
     - 3.17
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
     - 66.54
     - 66.73
     - 66.63
     - 66.63
     - 67.60
     - 67.60
   * - Model SNDR with the comparator's noise, dB
     - >= 58
     - 63.78
     - 63.84
     - 63.58
     - 63.54
     - 64.52
     - 64.85

Performance
-----------

The table holds every row of the specification and the project's own rows. Figures marked
"extracted" simulate the drawn blocks with their extracted capacitances. In the whole-loop and
block benches each block is Magic's extraction with the shorted dummies dropped and the parallel
fingers merged, which gives the same circuit in fewer devices, and each block's own configuration
simulates Magic's netlist as it is. The wire loads between the blocks are still estimates, since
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
2026-12-24 that took 1243 s. The model figures are for a still 0.3 uA input over 1000 s of 2 Hz
readings, averaged over 16 noise seeds, with the DAC's and the comparator's .noise from 1 mHz and
the decision noise, all simulated on the extracted blocks at the corner. Full scale is 0.960 uA
at tt.

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - Source
     - Own unit
     - At the input
     - Run and source
   * - Conversion gain, box TC of the pulse charge over 0, 27 and 70 C
     - +3,091 ppm/K at tt, +3,102 at slow_cold, +3,082 at fast_hot process and supply
     - -927 pA/K at a 0.3 uA reading, -2,970 pA/K at full scale
     - ``dac_tc``, extracted core
   * - Leakage at ff and 70 C, DAC held off, comparator clocked, gshunt = 0
     - -3.11 pA at Vref 1.0 V, -5.43 pA at 0.7 V (2.6 and 4.5 ppm of the 1.21 uA full scale there)
     - the same
     - ``leakage``, extracted blocks
   * - Allan deviation at tau 1 s, 10 s and 100 s, Vref 1.0 V
     - 52, 34.5 and 36 ppm of full scale
     - 50.2, 33.1 and 34.8 pA
     - ``model``
   * - Allan deviation at tau 1 s, 10 s and 100 s, Vref 0.7 V
     - 52, 33.7 and 36 ppm of full scale
     - 50.2, 32.4 and 34.6 pA
     - ``model``
   * - Allan deviation at tau 100 s with the white noise alone, Vref 1.0 V and 0.7 V
     - 4.5 and 5.0 ppm of full scale
     - 4.3 and 4.8 pA
     - ``model``
   * - Noise of a reading from 1 mHz to 1 Hz, rms, Vref 1.0 V and 0.7 V
     - 102 ppm of full scale at both
     - 98.3 and 98.1 pA
     - ``model``
   * - Comparator offset, 30 samples, untrimmed
     - sigma 1.65 mV at 1.0 V and 1.69 mV at 0.7 V, systematic 0.375 mV
     - sigma 3.3 nA and 3.4 nA, systematic 0.75 nA
     - ``comparator_offset``, extracted comparator

The gain follows the PTAT current, so you calibrate it against temperature, or hold the part at a
known temperature. A reading's offset is the comparator's offset over the cell's Rct (500 kOhm
here), a fixed error of each part that a zero-current calibration removes. Its drift is not
simulated, because the kit's mismatch terms carry no temperature coefficient, and a simulated
offset drift would only reweight a fixed mismatch. The leakage is the electrode current of the
whole IP held idle, in the sign of the measured current, so it adds to a reading as it stands.
The configuration's 1 pS shunt from every node to ground alone would read V times 1 pS, so the
leakage bench runs without it. Below 10 s the Allan deviation falls as white noise does, and above
it the flicker noise of the DAC and the comparator holds it near 35 pA, about eight times what
the white noise alone leaves at 100 s. Apart from the leakage and that white part, which is 10%
higher at 0.7 V, Vref moves none of these figures by more than 3%.

.. figure:: allan_deviation.png

   Allan deviation of the 2 Hz readings at tt against tau, model fed with the extracted blocks'
   .noise, at Vref 1.0 V and 0.7 V (``make plots``, 2026-12-24).

Curves
------

The curves are generated by doc/plots.py (``make plots``), which runs the benches and the model
itself.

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
five resistor runs lie between two dummy runs. The comparator's input pair is two rows of four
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
not been run again with every block drawn.

Limitations
-----------

- Each analog block is drawn on its own, and the top level is not. The wires between the blocks
  are estimated loads in circuits/feedback_dac.spice.
- The decimator passes the stock OpenROAD flow on its own. It is not yet placed beside the
  analog blocks.
- The comparator's offset drift is not simulated, since the kit's mismatch terms carry no
  temperature coefficient.
- The conversion gain is untrimmed. It lies about 17% below its typical value at the slow corner
  and 26% above it at the fast corner, as the PTAT current does.
