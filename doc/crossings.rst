Crossing runs
=============

The signed-off corners pair slow devices with cold, low supply and high-resistance passives, and
fast devices with hot, high supply and low-resistance passives. The specification's ranges also
allow the crossings below, so each block's shortest bench was run at them once, outside CI. Their
configuration is crossings/crossings.toml, which includes the signed-off one and adds three
corners:

================  =======  =====  ======  =====================  ==========
Corner            Devices  Temp   vdd     Passives (res, cap)    vdd_logic
================  =======  =====  ======  =====================  ==========
ss_cold_low_r     ss       0 C    3.0 V   bcs (low resistance)   1.08 V
ff_hot_low_vdd    ff       70 C   3.0 V   typical                1.08 V
ff_hot_high_r     ff       70 C   3.6 V   wcs (high resistance)  1.32 V
================  =======  =====  ======  =====================  ==========

ss_cold_low_r gives the largest current with the least headroom for slow devices, and
ff_hot_high_r gives fast devices the smallest current.

Results
-------

Run on 2026-12-24 with every analog block extracted, with::

    make crossings

which runs ``signoff sim crossings/crossings.toml dac_pulse dac_supply dac_enable quantizer_hold
retimer_bench level_down_bench --corner ss_cold_low_r,ff_hot_low_vdd,ff_hot_high_r --samples 0``
and prints the table below. Every figure comes from the extracted blocks (signoff marks the
hv-logic rows "on the schematic" because the kit's standard cells behind the down-shifter come
from their SPICE netlists).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Pulse current, untrimmed (2 uA within 30%)
     - at least 1.4, at most 2.6
     - 2.1793
     - uA
     - ff_hot_low_vdd
     - 1.9728
     - 2.1793
     - met
   * - Pulse charge change from 3.0 V to 3.6 V
     - at most 1
     - 0.11695
     - %
     - ss_cold_low_r
     - 0.062126
     - 0.11695
     - met
   * - DAC current within 1% of final after enable
     - at most 20
     - 6.2536
     - us
     - ss_cold_low_r
     - 5.3477
     - 6.2536
     - met
   * - Overshoot of the self-biased core after enable
     - at most 10
     - 0.18804
     - %
     - ff_hot_high_r
     - 0.10239
     - 0.18804
     - met
   * - Cycles where the comparator's latched decision moves during the clk-high reset
     - at most 0
     -
     -
     -
     -
     -
     - not measured (stall at ss_cold_low_r)
   * - Cycles where the retimer's q differs from the preceding decision
     - at most 0
     -
     -
     -
     -
     -
     - not measured (stall at ss_cold_low_r)
   * - Runt or extra en edges when q changes at a rising clk edge
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met
   * - q or en high while reset_n is low, clock running
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met
   * - Bits that the kit's flip-flop captures wrongly behind the down-shifter
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met
   * - Windows where reset_logic_n or the register that it clears disagrees with reset_n
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met
   * - Delay from reset_n to reset_logic_n
     - at most 1000
     - 22.975
     - ns
     - ss_cold_low_r
     - 18.086
     - 22.975
     - met

Figures of the same run that no row judges:

==============================  =============  ==============  =============
Figure                          ss_cold_low_r  ff_hot_low_vdd  ff_hot_high_r
==============================  =============  ==============  =============
Retimer gate margin (ns)        111.2          135.3           122.3
Retimer supply current (nA)     3.59           4.66            7.88
Down-shifter bit delay (ns)     22.5           19.0            17.7
Down-shifter clock delay (ns)   23.4           19.7            18.1
Down-shifter output edge (ns)   0.61           0.67            0.50
==============================  =============  ==============  =============

What the runs found
-------------------

No block stopped working and no measured row was missed. ``quantizer_hold`` at ss_cold_low_r
stopped with 'timestep too small' at 3.05 ms, a solver stall of the kind that the loop benches
meet (see the design notes), so its two rows are not measured there by this run. The same bench
with first-order gear (``.option maxord=1`` in place of trtol=1) ran at all six corners, the three
signed-off ones and the three crossings, with no hold, capture or decision error
(``signoff sim`` of quantizer_hold, 2026-12-24). The run before every block was drawn
(2026-12-23) also met every row, after ``gmin=1e-11`` cured a stall at ff_hot_low_vdd.

The hold bench has since moved to first-order gear at the default trtol and a 10 ms run. That
bench alone was run at the three crossings on 2026-12-24 with::

    signoff sim crossings/crossings.toml quantizer_hold --corner ss_cold_low_r,ff_hot_low_vdd,ff_hot_high_r --samples 0

and gave no hold, capture or decision error in its 8 counted cycles at each of them. The table
above keeps the figures of the 20 ms bench.
