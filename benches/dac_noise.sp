dac output current noise, enabled core

.param vref=1.0
.include benches/flat_pin.inc

* supply and enable, held on through the driver's resistance
Vsupply vdd 0 {vdd}
Venable enable_source 0 {vdd}
Venable_n enable_n_source 0 0
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

* electrode held at vref
* The ac value is needed because .noise without one on its input source gives up after the
* operating point ('Too many iterations without convergence').
Vout out 0 dc {vref} ac 1

* noiseless current sense, 1 V per A of output current
Hsense sense 0 Vout 1

Xdac vdd 0 en en_n out flat dac_core

* Select the sparse solver, because KLU breaks .noise.
.option sparse

.control
* check that the core runs
* A self-biased core also has a state with no current, in which its noise reads near zero.
* The reset makes .noise start its own operating point from the same state as this one, so it
* lands on the same solution. Without it the second solution failed at slow_cold and fell back
* to a transient operating point with the core off.
op
let current_ua = 1e6 * i(vout)
if current_ua < 1
  echo error: the core carries only $&current_ua uA at the operating point
  quit 1
end
let vref_v = v(out)
print current_ua vref_v

* mode read-back: +59 mV in flat mode, -59 mV in PTAT mode
let mode_mv = 1e3*(v(xdac.r_ptat) - v(xdac.r_flat))
print mode_mv
reset

* sweep 1/1024 Hz to 1 Hz
noise v(sense) Vout oct 16 0.0009765625 1

* check that the sweep ran to its end
strcmp missing $curplot noise2
if $missing ne 0
  echo error: the noise analysis did not finish
  quit 1
end

* density at 1 Hz, the last of 161 points, and the total over the sweep
setplot noise1
let last = length(frequency) - 1
let stop_hz = frequency[last]
let density_pa = 1e12 * onoise_spectrum[last]
let rms_pa = 1e12 * noise2.onoise_total
if (last ne 160) or (abs(stop_hz - 1) > 1e-6) or not (density_pa > 0) or not (rms_pa > 0)
  echo error: the noise sweep is not whole with $&last intervals up to $&stop_hz Hz
  quit 1
end
print density_pa rms_pa

* spectrum for the model
set wr_singlescale
set wr_vecnames
wrdata dac_noise.txt onoise_spectrum
.endc

.end
