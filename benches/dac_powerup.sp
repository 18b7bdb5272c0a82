dac current after power-up

.param vref=1.0

* supply ramp with enable held high
Vramp vdd_ramp 0 pwl(0 0 10u 0 110u {vdd})
Renable_ramp vdd_ramp en_ramp 1k
Renable_n_ramp 0 en_n_ramp 1k

* supply already up, enable rises
Vsupply vdd 0 {vdd}
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

* electrodes
Vout_ramp out_ramp 0 {vref}
Vout out 0 {vref}

Xdac_ramp vdd_ramp 0 en_ramp en_n_ramp out_ramp dac_core
Xdac vdd 0 en en_n out dac_core

.control
save i(vout_ramp) i(vout) v(out)
tran 50n 600u 0 200n

* 300 us to 488 us after each event
let current_ramp = 0
let current_enable = -1
meas tran current_ramp avg i(vout_ramp) from=410u to=598u
meas tran current_enable avg i(vout) from=310u to=498u
let current_error_pct = 100*abs(current_ramp - current_enable)/current_enable
print current_error_pct
meas tran vref_v avg v(out) from=310u to=498u
.endc

.end
