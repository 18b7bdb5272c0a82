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

Run on 2026-12-23 with::

    make crossings

which runs ``signoff sim crossings/crossings.toml dac_pulse dac_supply dac_enable quantizer_hold
retimer_bench level_down_bench --corner ss_cold_low_r,ff_hot_low_vdd,ff_hot_high_r --samples 0``
and prints the table below. The DAC figures come from the extracted core, the others from the
schematics with estimated wire loads. Every row is met.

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
     - 0.12067
     - %
     - ss_cold_low_r
     - 0.062315
     - 0.12067
     - met
   * - DAC current within 1% of final after enable
     - at most 20
     - 6.1225
     - us
     - ss_cold_low_r
     - 5.1712
     - 6.1225
     - met
   * - Overshoot of the self-biased core after enable
     - at most 10
     - 0.21802
     - %
     - ff_hot_high_r
     - 0.10096
     - 0.21802
     - met
   * - Cycles where the comparator's latched decision moves during the clk-high reset
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met on the schematic
   * - Cycles where the retimer's q differs from the preceding decision
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met on the schematic
   * - Runt or extra en edges when q changes at a rising clk edge
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met on the schematic
   * - q or en high while reset_n is low, clock running
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met on the schematic
   * - Bits that the kit's flip-flop captures wrongly behind the down-shifter
     - at most 0
     - 0
     -
     - ss_cold_low_r
     - 0
     - 0
     - met on the schematic

Figures of the same run that no row judges:

==============================  =============  ==============  =============
Figure                          ss_cold_low_r  ff_hot_low_vdd  ff_hot_high_r
==============================  =============  ==============  =============
Retimer gate margin (ns)        99.6           123.1           112.2
Retimer supply current (nA)     3.36           4.44            7.62
Down-shifter bit delay (ns)     23.1           19.6            18.1
Down-shifter clock delay (ns)   24.1           20.2            18.5
Down-shifter output edge (ns)   0.87           0.82            0.63
==============================  =============  ==============  =============

What the runs found
-------------------

No block stopped working and no row was missed. The first run of ``quantizer_hold`` at
ff_hot_low_vdd stopped with 'timestep too small' at 4.0 ms, a solver stall of the kind that the
loop benches meet (see the design notes). The bench now sets ``gmin=1e-11`` as the loop benches
do, and it then ran at all six corners (the three signed-off ones and the three crossings).
