dac pulse charge under supply ripple at four phases

.param vref=1.0
.include benches/flat_pin.inc

* One DAC core, run five times: on a clean supply, then under a 100 mV peak-to-peak 1 MHz square
* ripple at 0, 90, 180 and 270 degrees against the enable edge. One core a run keeps the matrix
* small and gives each run only its own ripple's breakpoints.
Vsupply_base vdd_base 0 {vdd}
* clean: no step inside the record
Vripple vdd vdd_base pulse(0 0 0 10n 10n 1 2)

* enable, one pulse with its edge at 10 us
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

Vout out 0 {vref}
Xdac vdd 0 en en_n out flat dac_core

.control
set wr_singlescale
set wr_vecnames
save v(enable_source) i(vout) v(out) v(xdac.r_ptat) v(xdac.r_flat)
tran 10n 520u 0 100n
let enable = v(enable_source)
let current = i(vout)
wrdata ripple_clean.txt enable current
meas tran vref_v avg v(out) from=110u to=498u

* mode read-back during the pulse: +59 mV in flat mode, -59 mV in PTAT mode
let xdac_mode = v(xdac.r_ptat) - v(xdac.r_flat)
meas tran mode_v avg xdac_mode from=110u to=498u
let mode_mv = 1e3*mode_v
print mode_mv
destroy

alter @vripple[pulse] = [ -50m 50m 0 10n 10n 490n 1u ]
tran 10n 520u 0 100n
let enable = v(enable_source)
let current = i(vout)
wrdata ripple_0.txt enable current
destroy

alter @vripple[pulse] = [ -50m 50m 250n 10n 10n 490n 1u ]
tran 10n 520u 0 100n
let enable = v(enable_source)
let current = i(vout)
wrdata ripple_90.txt enable current
destroy

alter @vripple[pulse] = [ -50m 50m 500n 10n 10n 490n 1u ]
tran 10n 520u 0 100n
let enable = v(enable_source)
let current = i(vout)
wrdata ripple_180.txt enable current
destroy

alter @vripple[pulse] = [ -50m 50m 750n 10n 10n 490n 1u ]
tran 10n 520u 0 100n
let enable = v(enable_source)
let current = i(vout)
wrdata ripple_270.txt enable current
.endc

.end
