* Feedback DAC and quantizer, top level

.subckt feedback_dac vdd vss vdd_logic clk reset_n vref electrode bit_logic clk_logic reset_logic_n flat
Xcomparator vdd vss clk electrode vref d d_n comparator
Xretimer vdd vss clk reset_n d q en en_n retimer
Xdac vdd vss en en_n electrode flat dac_core
Xshifter vdd_logic vss q clk reset_n bit_logic clk_logic reset_logic_n level_down

* estimated wire loads between blocks
Cw_d d vss 5f
Cw_dn d_n vss 5f
Cw_q q vss 8f
Cw_en en vss 10f
Cw_enn en_n vss 10f
Cw_electrode electrode vss 20f
Cw_vref vref vss 10f
.ends
