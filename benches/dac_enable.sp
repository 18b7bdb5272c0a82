dac enable settling

* two pulses, the second is judged
Vsupply vdd 0 {vdd}
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

* electrode
Vout out 0 1.0

Xdac vdd 0 en en_n out dac_core

.control
save i(vout)
tran 20n 1500u 0 100n

* second pulse, from the enable edge midpoints
let start = 986.5625u + 10n
let stop = 1474.5625u + 10n
let final_start = stop - 100u

* final value
let final = 0
meas tran final avg i(vout) from=$&final_start to=$&stop

* last sample outside the band, on the 100 ns step
let window = (time ge start) and (time le stop)
let outside = abs(i(vout) - final) gt 0.01*final
let settle_us = (vecmax(time*window*outside) - start)*1e6
print settle_us

* overshoot
let peak = 0
meas tran peak max i(vout) from=$&start to=$&stop
let overshoot_pct = max(100*(peak - final)/final, 0)
print overshoot_pct
.endc

.end
