Whole loop, 128 cycles from lock at 0.3 uA
.include circuits/feedback_dac.spice

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* clock
* It starts low because ngspice finds no operating point with clk high and the electrode set.
Vclk clk_source 0 pulse(0 {vdd} 100u 100n 100n 488.18u 976.5625u)
Rclk clk_source clk 1k
Cclk_line clk 0 200f

* power-on reset, released after the first rising edge and before the first decision
Vreset reset_source 0 pwl(0 0 300u 0 300.1u {vdd})
Rreset reset_source reset_n 1k

* reference buffer output
Vref vref_source 0 1.0
Rref vref_source vref 10k
Cref vref 0 100p

* sensor and solution
Vsolution solution 0 1.0
Rct electrode solution 500k
Cdl electrode solution 0.32u
Iin electrode solution 0.3u

Xdut vdd 0 vdd_logic clk reset_n vref electrode bit_logic clk_logic feedback_dac

* capture flip-flop of the decimator's domain
* The capture flip-flop is held out of reset from the start: a reset edge on it made ngspice stall.
Rcapture_reset vdd_logic capture_reset 1k
Xcapture captured captured_n clk_logic bit_logic capture_reset vdd_logic 0 sg13g2_dfrbp_1

.ic v(electrode)=1.0

* Tight truncation control: with the default trtol the solver stalls at the clock source's corners.
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.q) v(captured) v(electrode) v(solution)
tran 1u 142.6m 0 5u
let q = v(xdut.q)
wrdata loop.txt clk q captured electrode solution
.endc
.end
