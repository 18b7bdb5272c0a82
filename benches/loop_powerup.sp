Whole loop power-up with the clock parked high
.param iin=0.3u
.param vref=1.0
.include benches/loop_surroundings.inc
.csparam vsup={vdd}

* Tight truncation control as well: with first-order gear alone the solver stalled at fast_hot
* 12 us into the supply ramp.
.option trtol=1

* supplies ramp in 100 us
Vdd vdd 0 pwl(0 0 100u {vdd})
Vlogic vdd_logic 0 pwl(0 0 100u {vdd_logic})

* clock parked high for 2 ms, low for half a period, then running
Vclk clk_source 0 pwl(0 0 100u {vdd} 2m {vdd} 2.0001m 0
+ 2.48828m 0 2.48838m {vdd} 2.97656m {vdd} 2.97666m 0
+ 3.46484m 0 3.46494m {vdd} 3.95312m {vdd} 3.95322m 0
+ 4.44141m 0 4.44151m {vdd} 4.92969m {vdd} 4.92979m 0
+ 5.41797m 0 5.41807m {vdd} 5.90625m {vdd} 5.90635m 0)

* power-on reset releases while the clock is still parked
Vreset reset_source 0 pwl(0 0 500u 0 500.1u {vdd})

* reference and solution ramp with the supply
Vref vref_source 0 pwl(0 0 100u {vref})
Vsolution solution 0 pwl(0 0 100u {vref})

Vcapture_reset capture_reset_source 0 pwl(0 0 500u 0 500.1u {vdd_logic})
Rcapture_reset capture_reset_source capture_reset 1k

.control
save v(xdut.en) v(clk) v(electrode) v(vref)
tran 1u 6m 0 5u
meas tran early_enable_v max v(xdut.en) from=0 to=2.48m
meas tran running_enable_v max v(xdut.en) from=2.48m to=6m
print early_enable_v running_enable_v
meas tran vref_v avg v(vref) from=2.48m to=6m
.endc
.end
