retimer bench

.param period=976.5625u half={period/2}
.param tstop={24.5*period}
.csparam tstop={tstop}

* supplies
vsupply vdd_source 0 {vdd}
vsense vdd_source vdd 0
vlogic vl 0 {vdd_logic}

* clock, 1024 Hz, first rise at half a period
vclk clk_src 0 pulse(0 {vdd} {half} 50n 50n {half-50n} {period})
rclk clk_src clk 1k
cclk clk 0 20f    ; wire from the clock generator

* comparator output, moving 1 us after each clk fall
vd d_src 0 pwl(0 {vdd} 3907.25u {vdd} 3907.3u 0 6836.9375u 0 6836.9875u {vdd}
+ 7813.5u {vdd} 7813.55u 0 8790.0625u 0 8790.1125u {vdd} 11719.75u {vdd} 11719.8u 0
+ 13672.875u 0 13672.925u {vdd} 16602.5625u {vdd} 16602.6125u 0 17579.125u 0 17579.175u {vdd}
+ 19532.25u {vdd} 19532.3u 0 21485.375u 0 21485.425u {vdd} 22461.9375u {vdd} 22461.9875u 0)
rd d_src d 1k
cd d 0 20f    ; wire from the comparator latch

* reset: low for the first two rising edges, then again over edges 15 and 16 from a clk-low time
* with q high
* Its edges start on quarter periods, which ngspice holds exactly, to avoid a solver stall at the
* reset edge on the extracted retimer at fast_hot.
vreset reset_src 0 pwl(0 0 {2.25*period} 0 {2.25*period+50n} {vdd} {15.25*period} {vdd}
+ {15.25*period+50n} 0 {17.25*period} 0 {17.25*period+50n} {vdd})
rreset reset_src reset_n 1k
creset reset_n 0 20f    ; wire from the reset driver

* device under test and its loads
xret vdd 0 clk reset_n d q en en_n retimer
xdown vl 0 q clk reset_n bit_logic clk_logic reset_logic_n level_down
xreset_tree reset_tree reset_logic_n vl 0 sg13g2_buf_1
cen en 0 40f
cen_n en_n 0 40f

* Tight truncation control: with the default trtol the solver stalls at source breakpoints here.
.option method=gear reltol=1e-4 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(reset_n) v(d) v(q) v(en) v(xret.clk_delayed) i(vsense)
tran 10n $&tstop 0 5u
let clk_delayed = v(xret.clk_delayed)
let supply = i(vsense)
wrdata retimer.txt clk reset_n d q en clk_delayed supply
.endc

.end
