dac enable settling

.param vref=1.0
.include benches/flat_pin.inc

* two pulses, the second is judged
Vsupply vdd 0 {vdd}
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

* electrode
Vout out 0 {vref}

Xdac vdd 0 en en_n out flat dac_core

* First-order gear: second-order gear stalled in the start-up of the first pulse at fast_hot.
.option maxord=1

.control
set wr_singlescale
set wr_vecnames
save v(en) i(vout) v(out) v(xdac.r_ptat) v(xdac.r_flat)
tran 20n 1500u 0 100n
let current = i(vout)
wrdata enable.txt en current
meas tran vref_v avg v(out) from=110u to=498u

* mode read-back during the pulse: +59 mV in flat mode, -59 mV in PTAT mode
let xdac_mode = v(xdac.r_ptat) - v(xdac.r_flat)
meas tran mode_v avg xdac_mode from=110u to=498u
let mode_mv = 1e3*mode_v
print mode_mv
.endc

.end
