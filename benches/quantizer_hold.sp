Comparator and retimer, decision held through the clk-high reset

.param vref=1.0
.include benches/flat_pin.inc

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* clock starts high so that the first edge is a decision
* The first fall at 2^-13 s keeps every later edge exact in ngspice's time arithmetic. With a 100 us
* delay the extracted comparator stalled at rising edge 8 (7.9125 ms).
Vclk clk_source 0 pulse({vdd} 0 122.0703125u 100n 100n 488.18u 976.5625u)
Rclk clk_source clk 1k
Cclk clk 0 20f ; wire from the clock generator

* power-on reset, released before the first decision
Vreset reset_source 0 pwl(0 0 50u 0 50.1u {vdd})
Rreset reset_source reset_n 1k
Creset reset_n 0 20f ; wire from the reset driver

* reference buffer output
Vref vref_source 0 {vref}
Rref vref_source vref 10k
Cref vref 0 100p

* electrode 5 mV above and below the reference, three clock periods a cycle, moving mid-phase
Vsolution solution 0 pulse({vref - 5m} {vref + 5m} 366.0703125u 1u 1u 1463.84u 2929.6875u)
Rct solution electrode 500k
Cdl solution electrode 0.32u

* blocks in their loop order, the DAC into a held electrode
Xcomparator vdd 0 clk electrode vref d d_n comparator
Xretimer vdd 0 clk reset_n d q en en_n retimer
Xdac vdd 0 en en_n dac_out flat dac_core
Vdac_out dac_out 0 {vref}
Xshifter vdd_logic 0 q clk reset_n bit_logic clk_logic reset_logic_n level_down
Xreset_tree reset_tree reset_logic_n vdd_logic 0 sg13g2_buf_1
Vcapture_reset capture_reset_source 0 pwl(0 0 50u 0 50.1u {vdd_logic})
Rcapture_reset capture_reset_source capture_reset 1k
Xcapture captured captured_n clk_logic bit_logic capture_reset vdd_logic 0 sg13g2_dfrbp_1

* estimated wire loads between blocks
Cw_d d 0 5f
Cw_dn d_n 0 5f
Cw_q q 0 8f
Cw_en en 0 10f
Cw_enn en_n 0 10f

* First-order gear, as in the loop benches: with Vref at 0.7 V second-order gear stalled at 8.9 ms.
* On second-order gear the default trtol stalled at the clock source's corners and trtol=1 was
* needed. On first-order gear the default runs through at every corner, both Vref values and the
* crossings, in about 0.4 of the time that trtol=1 takes; trtol=14 stalled at slow_cold.
* The 10 pS junction shunt, as in the loop benches, stops a stall at ff, 70 C and 3.0 V.
.option trtol=7 gmin=1e-11 maxord=1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v(q) v(solution) v(vref)
* Ten periods: the electrode's pattern repeats every three, so the eight cycles counted after the
* first two see each of its decisions at least twice.
tran 1u 10m 0 5u
let reference = v(vref)
wrdata quantizer.txt clk d q solution reference
.endc
.end
