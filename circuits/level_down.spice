* Down-shifter to the 1.2 V decimator

.subckt level_down vdd_logic vss bit clk reset_n bit_logic clk_logic reset_logic_n
* Junction areas and perimeters come from the kit model (w, ng); none are given here.
* The input stages run on vdd_logic with up to 3.6 V on their gates, which the hv oxide takes. An input
* above vdd_logic only turns the PMOS harder off, so no static current flows.

* bit path, two stages
XM1 bit_n bit vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1                  ; small: sees the full 3 V input as drive
XM2 bit_n bit vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1        ; only 1.08 V of drive at slow_cold, about 12 uA
XM3 bit_logic bit_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1            ; 1.08 V of drive, about 13 uA into 10 fF
XM4 bit_logic bit_n vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1  ; four times the NMOS to match at 1.08 V

* clk path, three stages
XM5 clk_n clk vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1                  ; small: sees the full 3 V input as drive
XM6 clk_n clk vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1        ; only 1.08 V of drive at slow_cold, about 12 uA
XM7 clk_p clk_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1                ; drives the last stage only
XM8 clk_p clk_n vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1      ; four times the NMOS to match at 1.08 V
XM9 clk_logic clk_p vss vss sg13_hv_nmos w=1u l=0.45u ng=1              ; doubled for the decimator clock input
XM10 clk_logic clk_p vdd_logic vdd_logic sg13_hv_pmos w=4u l=0.45u ng=1 ; four times the NMOS to match at 1.08 V

* reset path, two stages
XM11 reset_b reset_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1           ; small: sees the full 3 V input as drive
XM12 reset_b reset_n vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 ; only 1.08 V of drive at slow_cold, about 12 uA
XM13 reset_logic_n reset_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1       ; doubled for the decimator's reset buffer tree
XM14 reset_logic_n reset_b vdd_logic vdd_logic sg13_hv_pmos w=4u l=0.45u ng=1 ; four times the NMOS to match at 1.08 V
.ends
