Whole loop through the decimator, 2080 cycles at 0.3 uA
.param iin=0.3u
.param vref=1.0
.param period=976.5625u
.param tstop={100u + 2080*period}
.csparam tstop={tstop}
.include benches/loop_surroundings.inc

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* clock, as in the loop bench
Vclk clk_source 0 pulse(0 {vdd} 100u 100n 100n 488.18u {period})

* power-on reset, released after the second rising edge and before the second decision
* The decimator must see a clk_logic edge in reset: its initial low level reaches Icarus as no event.
Vreset reset_source 0 pwl(0 0 1.2m 0 1.2001m {vdd})

* reference and solution
Vref vref_source 0 {vref}
Vsolution solution 0 {vref}

* The capture flip-flop is held out of reset from the start: a reset edge on it made ngspice stall.
Rcapture_reset vdd_logic capture_reset 1k

* decimator in Icarus, on the shifted clock, bit and reset
* The bridges have one threshold: a band between two would pass an unknown that Icarus takes as a
* second rising clock edge.
* The retimer's q enters too, only to be logged as the reference for each captured bit.
Abridge_logic [clk_logic reset_logic_n bit_logic] [clk_d reset_d bit_d] logic_bridge
Abridge_hv [xdut.q] [retimed_d] hv_bridge
Adecimator [clk_d reset_d bit_d retimed_d] [valid_d] decimator_model
.model logic_bridge adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
.model hv_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model decimator_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decimator_cosim"]

.ic v(electrode)={vref}

.control
save v(electrode) v(solution) v(vref)
tran 1u $&tstop 0 5u
let error_mv = 1e3 * (v(electrode) - v(solution))
meas tran error_max_mv max error_mv from=20m
meas tran error_min_mv min error_mv from=20m
print error_max_mv error_min_mv
meas tran vref_v avg v(vref) from=20m
.endc
.end
