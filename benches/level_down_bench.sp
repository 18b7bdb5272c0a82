level_down bench

.param period=976.5625u half={period/2}
.param tstop={16.75*period}
.csparam tstop={tstop}

* supplies
vsupply vdd 0 {vdd}
vlogic vl 0 {vdd_logic}

* clock, 1024 Hz, first rise at half a period
vclk clk_src 0 pulse(0 {vdd} {half} 50n 50n {half-50n} {period})
rclk clk_src clk 1k
cclk clk 0 20f    ; wire from the clock generator

* retimed bit, moving 5 ns after each clk rise
vbit bit_src 0 pwl(0 0 488.2862u 0 488.3363u {vdd} 1464.8487u {vdd}
+ 1464.8987u 0 3417.9738u 0 3418.0238u {vdd} 6347.6613u {vdd}
+ 6347.7112u 0 7324.2238u 0 7324.2737u {vdd} 8300.7863u {vdd}
+ 8300.8363u 0 11230.4738u 0 11230.5238u {vdd} 13183.5988u {vdd}
+ 13183.6488u 0 14160.1613u 0 14160.2113u {vdd} 15136.7238u {vdd}
+ 15136.7738u 0)
rbit bit_src bit 1k
cbit bit 0 20f    ; wire from the retimer

* flip-flop reset on the 1.2 V domain, released after 10 us
vreset rstb 0 pwl(0 0 10u 0 10.05u {vdd_logic})

* hv reset, low until after the second edge and again from cycle 9 to 12
* Releases and assertions fall a quarter period away from the clock edges.
vreset_n reset_src 0 pwl(0 0 {2.25*period} 0 {2.25*period+50n} {vdd} {9.25*period} {vdd}
+ {9.25*period+50n} 0 {12.75*period} 0 {12.75*period+50n} {vdd})
rreset reset_src reset_n 1k
creset reset_n 0 20f    ; wire from the reset driver

* device under test, the decimator's first flip-flop and a register held by the shifted reset
xdown vl 0 bit clk reset_n bit_logic clk_logic reset_logic_n level_down
xff qf qf_n clk_logic bit_logic rstb vl 0 sg13g2_dfrbp_1
xheld held held_n clk_logic vl reset_logic_n vl 0 sg13g2_dfrbp_1

* Tight truncation control: with the default trtol the solver stalls at source breakpoints here.
.option method=gear reltol=1e-4 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(bit_logic) v(clk_logic) v(qf) v(reset_n) v(reset_logic_n) v(held)
tran 10n $&tstop 0 5u
let captured = v(qf)
wrdata level_down.txt clk bit clk_logic bit_logic captured reset_n reset_logic_n held
.endc

.end
