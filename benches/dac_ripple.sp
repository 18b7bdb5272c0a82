dac pulse charge under supply ripple

* clean supply and supply with 100 mV peak-to-peak 1 MHz square ripple
Vsupply vdd 0 {vdd}
Vsupply_base vdd_base 0 {vdd}
Vripple vdd_ripple vdd_base pulse(-50m 50m 0 10n 10n 490n 1u)

* enable
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k
Renable_ripple enable_source en_ripple 1k
Renable_n_ripple enable_n_source en_n_ripple 1k

* electrodes
Vout out 0 1.0
Vout_ripple out_ripple 0 1.0

Xdac vdd 0 en en_n out dac_core
Xdac_ripple vdd_ripple 0 en_ripple en_n_ripple out_ripple dac_core

.control
save i(vout) i(vout_ripple)
tran 10n 520u 0 100n

* pulse charge with its turn-off tail
let charge = 1
let charge_ripple = -1
meas tran charge integ i(vout) from=10u to=520u
meas tran charge_ripple integ i(vout_ripple) from=10u to=520u
let charge_shift_pct = 100*abs(charge_ripple - charge)/charge
print charge_shift_pct
.endc

.end
