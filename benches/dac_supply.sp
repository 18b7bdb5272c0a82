dac pulse charge across supply

.param vref=1.0

* gain mode pin, each instance's driven to its own supply when flat = 1, through 10 kOhm
.param flat=0
Vflat_low flat_low_source 0 {flat*3.0}
Vflat_mid flat_mid_source 0 {flat*3.3}
Vflat_high flat_high_source 0 {flat*3.6}
Rflat_low flat_low_source flat_low 10k
Rflat_mid flat_mid_source flat_mid 10k
Rflat_high flat_high_source flat_high 10k

* three supplies, each instance enabled at its own logic level
Vsupply_low vdd_low 0 3.0
Vsupply_mid vdd_mid 0 3.3
Vsupply_high vdd_high 0 3.6
Venable_low enable_low_source 0 pulse(0 3.0 10u 20n 20n 488u 976.5625u)
Venable_mid enable_mid_source 0 pulse(0 3.3 10u 20n 20n 488u 976.5625u)
Venable_high enable_high_source 0 pulse(0 3.6 10u 20n 20n 488u 976.5625u)
Venable_n_low enable_n_low_source 0 pulse(3.0 0 10u 20n 20n 488u 976.5625u)
Venable_n_mid enable_n_mid_source 0 pulse(3.3 0 10u 20n 20n 488u 976.5625u)
Venable_n_high enable_n_high_source 0 pulse(3.6 0 10u 20n 20n 488u 976.5625u)
Renable_low enable_low_source en_low 1k
Renable_mid enable_mid_source en_mid 1k
Renable_high enable_high_source en_high 1k
Renable_n_low enable_n_low_source en_n_low 1k
Renable_n_mid enable_n_mid_source en_n_mid 1k
Renable_n_high enable_n_high_source en_n_high 1k

* electrodes
Vout_low out_low 0 {vref}
Vout_mid out_mid 0 {vref}
Vout_high out_high 0 {vref}

Xdac_low vdd_low 0 en_low en_n_low out_low flat_low dac_core
Xdac_mid vdd_mid 0 en_mid en_n_mid out_mid flat_mid dac_core
Xdac_high vdd_high 0 en_high en_n_high out_high flat_high dac_core

.control
save i(vout_low) i(vout_mid) i(vout_high) v(out_mid) v(xdac_low.r_ptat) v(xdac_low.r_flat) v(xdac_high.r_ptat) v(xdac_high.r_flat)
tran 50n 520u 0 200n

* pulse charge with its turn-off tail
let charge_low = -1
let charge_mid = 0
let charge_high = 1
meas tran charge_low integ i(vout_low) from=10u to=520u
meas tran charge_mid integ i(vout_mid) from=10u to=520u
meas tran charge_high integ i(vout_high) from=10u to=520u
let charge_max = max(charge_low, max(charge_mid, charge_high))
let charge_min = min(charge_low, min(charge_mid, charge_high))
let charge_shift_pct = 100*(charge_max - charge_min)/((charge_low + charge_mid + charge_high)/3)
print charge_shift_pct
meas tran vref_v avg v(out_mid) from=110u to=498u

* mode read-back of the lowest and highest supply's instances: +59 mV flat mode, -59 mV PTAT mode
let xdac_low_mode = v(xdac_low.r_ptat) - v(xdac_low.r_flat)
meas tran mode_low avg xdac_low_mode from=110u to=498u
let xdac_high_mode = v(xdac_high.r_ptat) - v(xdac_high.r_flat)
meas tran mode_high avg xdac_high_mode from=110u to=498u
let mode_low_mv = 1e3*mode_low
let mode_high_mv = 1e3*mode_high
print mode_low_mv mode_high_mv
.endc

.end
