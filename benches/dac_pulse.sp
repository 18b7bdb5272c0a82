dac pulse current

.param vref=1.0
.include benches/flat_pin.inc

* supply and enable
Vsupply vdd 0 {vdd}
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

* electrode
Vout out 0 {vref}

Xdac vdd 0 en en_n out flat dac_core

.control
save i(vout) v(en) v(out) v(xdac.r_ptat) v(xdac.r_flat)
* Run 22 us past the enable's fall, so the record holds the whole turn-off tail.
tran 50n 520u 0 200n

* mean from 100 us after enable to the end of the pulse
let iout = -1
meas tran iout avg i(vout) from=110u to=498u
let current_ua = iout*1e6
print current_ua

* charge after the enable's fall, in ppm of the pulse
meas tran pulse_charge integ i(vout) from=10u to=520u
meas tran late_charge integ i(vout) from=500u to=520u
let late_charge_ppm = 1e6*abs(late_charge)/pulse_charge
print late_charge_ppm

* electrode voltage during the pulse
meas tran vref_v avg v(out) from=110u to=498u

* mode read-back during the pulse: +59 mV in flat mode, -59 mV in PTAT mode
let xdac_mode = v(xdac.r_ptat) - v(xdac.r_flat)
meas tran mode_v avg xdac_mode from=110u to=498u
let mode_mv = 1e3*mode_v
print mode_mv

* waveform for the model
set wr_singlescale
set wr_vecnames
let enable = v(en)
let current = i(vout)
let electrode = v(out)
let mode = v(xdac.r_ptat) - v(xdac.r_flat)
wrdata dac_pulse.txt enable current electrode mode
.endc

.end
