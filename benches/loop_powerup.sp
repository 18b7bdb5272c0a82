Whole loop power-up with the clock parked high
.include circuits/feedback_dac.spice
.csparam vsup={vdd}

* supplies ramp in 100 us
Vdd vdd 0 pwl(0 0 100u {vdd})
Vlogic vdd_logic 0 pwl(0 0 100u {vdd_logic})

* clock parked high for 2 ms, low for half a period, then running
Vclk clk_source 0 pwl(0 0 100u {vdd} 2m {vdd} 2.0001m 0
+ 2.48828m 0 2.48838m {vdd} 2.97656m {vdd} 2.97666m 0
+ 3.46484m 0 3.46494m {vdd} 3.95312m {vdd} 3.95322m 0
+ 4.44141m 0 4.44151m {vdd} 4.92969m {vdd} 4.92979m 0
+ 5.41797m 0 5.41807m {vdd} 5.90625m {vdd} 5.90635m 0)
Rclk clk_source clk 1k
Cclk_line clk 0 200f

* power-on reset releases while the clock is still parked
Vreset reset_source 0 pwl(0 0 500u 0 500.1u {vdd})
Rreset reset_source reset_n 1k

* reference buffer output
Vref vref_source 0 pwl(0 0 100u 1.0)
Rref vref_source vref 10k
Cref vref 0 100p

* sensor and solution
Vsolution solution 0 pwl(0 0 100u 1.0)
Rct electrode solution 500k
Cdl electrode solution 0.32u
Iin electrode solution 0.3u

Xdut vdd 0 vdd_logic clk reset_n vref electrode bit_logic clk_logic feedback_dac

Vcapture_reset capture_reset_source 0 pwl(0 0 500u 0 500.1u {vdd_logic})
Rcapture_reset capture_reset_source capture_reset 1k
Xcapture captured captured_n clk_logic bit_logic capture_reset vdd_logic 0 sg13g2_dfrbp_1

* Tight truncation control: with the default trtol the solver stalls at the clock source's corners.
.option trtol=1

.control
save v(xdut.en) v(clk) v(electrode)
tran 1u 6m 0 5u
meas tran early_enable_v max v(xdut.en) from=0 to=2.48m
meas tran running_enable_v max v(xdut.en) from=2.48m to=6m
print early_enable_v running_enable_v
.endc
.end
