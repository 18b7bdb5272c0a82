dac pulse charge under supply ripple at four phases

* clean supply, and 100 mV peak-to-peak 1 MHz square ripple at 0, 90, 180 and 270 degrees
* against the enable edge, one supply each
Vsupply vdd 0 {vdd}
Vsupply_base vdd_base 0 {vdd}
Vripple_0 vdd_ripple_0 vdd_base pulse(-50m 50m 0 10n 10n 490n 1u)
Vripple_90 vdd_ripple_90 vdd_base pulse(-50m 50m 250n 10n 10n 490n 1u)
Vripple_180 vdd_ripple_180 vdd_base pulse(-50m 50m 500n 10n 10n 490n 1u)
Vripple_270 vdd_ripple_270 vdd_base pulse(-50m 50m 750n 10n 10n 490n 1u)

* enable, one pulse with its edge at 10 us
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k
Renable_0 enable_source en_0 1k
Renable_n_0 enable_n_source en_n_0 1k
Renable_90 enable_source en_90 1k
Renable_n_90 enable_n_source en_n_90 1k
Renable_180 enable_source en_180 1k
Renable_n_180 enable_n_source en_n_180 1k
Renable_270 enable_source en_270 1k
Renable_n_270 enable_n_source en_n_270 1k

* electrodes
Vout out 0 1.0
Vout_0 out_0 0 1.0
Vout_90 out_90 0 1.0
Vout_180 out_180 0 1.0
Vout_270 out_270 0 1.0

Xdac vdd 0 en en_n out dac_core
Xdac_0 vdd_ripple_0 0 en_0 en_n_0 out_0 dac_core
Xdac_90 vdd_ripple_90 0 en_90 en_n_90 out_90 dac_core
Xdac_180 vdd_ripple_180 0 en_180 en_n_180 out_180 dac_core
Xdac_270 vdd_ripple_270 0 en_270 en_n_270 out_270 dac_core

.control
set wr_singlescale
set wr_vecnames
save v(enable_source) i(vout) i(vout_0) i(vout_90) i(vout_180) i(vout_270)
tran 10n 520u 0 100n

* record for the charge figures, the pulse running out to the end with its turn-off tail
let enable = v(enable_source)
let clean = i(vout)
let ripple_0 = i(vout_0)
let ripple_90 = i(vout_90)
let ripple_180 = i(vout_180)
let ripple_270 = i(vout_270)
wrdata ripple.txt enable clean ripple_0 ripple_90 ripple_180 ripple_270
.endc

.end
