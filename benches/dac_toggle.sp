dac pulse with the gain mode changed inside it

.param vref=1.0

* Four cores on one supply, each given one pulse: PTAT mode, flat mode, and the mode changed in the
* middle of the pulse by a 100 us edge on flat, rising on one core and falling on the other. A slow
* edge holds both strings' switches partly on, which lowers R; the changed pulse's charge must still
* lie between the two modes' charges and under 1.1 times the PTAT mode's.
Vsupply vdd 0 {vdd}
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

* mode pins, each through a driver's 10 kOhm
Vflat_ptat flat_ptat_source 0 0
Vflat_flat flat_flat_source 0 {vdd}
Vflat_rise flat_rise_source 0 pwl(0 0 150u 0 250u {vdd})
Vflat_fall flat_fall_source 0 pwl(0 {vdd} 150u {vdd} 250u 0)
Rflat_ptat flat_ptat_source flat_ptat 10k
Rflat_flat flat_flat_source flat_flat 10k
Rflat_rise flat_rise_source flat_rise 10k
Rflat_fall flat_fall_source flat_fall 10k

* electrodes
Vout_ptat out_ptat 0 {vref}
Vout_flat out_flat 0 {vref}
Vout_rise out_rise 0 {vref}
Vout_fall out_fall 0 {vref}

Xdac_ptat vdd 0 en en_n out_ptat flat_ptat dac_core
Xdac_flat vdd 0 en en_n out_flat flat_flat dac_core
Xdac_rise vdd 0 en en_n out_rise flat_rise dac_core
Xdac_fall vdd 0 en en_n out_fall flat_fall dac_core

.control
save i(vout_ptat) i(vout_flat) i(vout_rise) i(vout_fall) v(out_rise)
tran 50n 520u 0 200n

* pulse charges with their turn-off tails
let charge_ptat = -1
let charge_flat = -1
let charge_rise = -1
let charge_fall = -1
meas tran charge_ptat integ i(vout_ptat) from=10u to=520u
meas tran charge_flat integ i(vout_flat) from=10u to=520u
meas tran charge_rise integ i(vout_rise) from=10u to=520u
meas tran charge_fall integ i(vout_fall) from=10u to=520u
if (charge_ptat le 0) or (charge_flat le 0) or (charge_rise le 0) or (charge_fall le 0)
  echo error: a pulse charge was not measured
  quit 1
end
let charge_ptat_pc = 1e12*charge_ptat
let charge_flat_pc = 1e12*charge_flat
let charge_rise_pc = 1e12*charge_rise
let charge_fall_pc = 1e12*charge_fall
print charge_ptat_pc charge_flat_pc charge_rise_pc charge_fall_pc

* where each changed pulse lies between the modes, 0 at the lower mode's charge and 1 at the upper's,
* and its ratio to the PTAT mode's charge
let charge_low = min(charge_ptat, charge_flat)
let charge_high = max(charge_ptat, charge_flat)
if charge_high - charge_low < 1e-3*charge_high
  echo error: the two modes' charges are too close to place the changed pulses between them
  quit 1
end
let rise_position = (charge_rise - charge_low)/(charge_high - charge_low)
let fall_position = (charge_fall - charge_low)/(charge_high - charge_low)
let ratio_to_ptat = max(charge_rise, charge_fall)/charge_ptat
print rise_position fall_position ratio_to_ptat
meas tran vref_v avg v(out_rise) from=110u to=498u
.endc

.end
