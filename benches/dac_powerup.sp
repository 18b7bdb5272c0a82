dac current after power-up

.param vref=1.0
.include benches/flat_pin.inc

* the ramped instance's pin follows its supply, through the same 10 kOhm
Eflat_ramp flat_ramp_source 0 vdd_ramp 0 {flat}
Rflat_ramp flat_ramp_source flat_ramp 10k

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

Xdac_ramp vdd_ramp 0 en_ramp en_n_ramp out_ramp flat_ramp dac_core
Xdac vdd 0 en en_n out flat dac_core

.control
save i(vout_ramp) i(vout) v(out) v(xdac_ramp.r_ptat) v(xdac_ramp.r_flat)
tran 50n 600u 0 200n

* 300 us to 488 us after each event
let current_ramp = 0
let current_enable = -1
meas tran current_ramp avg i(vout_ramp) from=410u to=598u
meas tran current_enable avg i(vout) from=310u to=498u
let current_error_pct = 100*abs(current_ramp - current_enable)/current_enable
print current_error_pct
meas tran vref_v avg v(out) from=310u to=498u

* mode read-back of the ramped instance: +59 mV in flat mode, -59 mV in PTAT mode
let xdac_ramp_mode = v(xdac_ramp.r_ptat) - v(xdac_ramp.r_flat)
meas tran mode_v avg xdac_ramp_mode from=410u to=598u
let mode_mv = 1e3*mode_v
print mode_mv
.endc

.end
