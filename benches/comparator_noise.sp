Comparator input noise in the evaluation phase

.param vref=1.0

* supply, clock parked low
* With clk low the tail switch conducts and the reset switches are off, as while a decision is made.
Vsupply vdd 0 {vdd}
Vclock clock_source 0 0
Rclock clock_source clk 1k

* solution node through the sensor, reference through its filter
* The ac value is needed because .noise without one on its input source gives up after the
* operating point.
Vsolution solution 0 dc {vref} ac 1
Rsensor solution inp 500k
Csensor solution inp 0.32u
Vreference reference 0 {vref}
Rreference reference inn 10k
Creference inn 0 100p

* comparator and its next stage
Xcomparator vdd 0 clk inp inn d d_n comparator
Xretimer vdd 0 clk vdd d q en en_n retimer
Cw_d d 0 5f ; est. wire load
Cw_dn d_n 0 5f ; est. wire load
Cen en 0 40f ; DAC switch gates
Cen_n en_n 0 40f ; DAC switch gates

* pair drains held balanced
* A clocked latch has no steady operating point, so the noise is taken at a quasi-static one. In a
* decision the drains start from 0 V and pass 0.5 V about halfway through the integration, before
* the latch PMOS conduct near 1.6 V. Holding both drains there gives the pair the bias with which it
* sets the decision, and the density hardly moves between 0.3 V and 0.7 V. The pair conducts for
* only about 50 ns a period in operation, so this continuously biased figure is an estimate.
Vbalance balance 0 0.5
Vdrain_p xcomparator.drain_p balance 0
Vdrain_n xcomparator.drain_n balance 0

* noiseless sense of the difference current, 1 V per uA
Hdifference difference middle Vdrain_p 1meg
Hreturn middle 0 Vdrain_n -1meg

* Select the sparse solver, because KLU breaks .noise.
.option sparse

.control
* check the pair's bias
op
let current_ua = 1e6 * (i(vdrain_p) + i(vdrain_n))
if current_ua < 0.5
  echo error: the input pair carries only $&current_ua uA at the operating point
  quit 1
end
let vref_v = v(inn)
print current_ua vref_v

* sweep 1 mHz to 1 kHz
noise v(difference) Vsolution dec 10 1m 1k

* check that the sweep ran to its end
strcmp missing $curplot noise2
if $missing ne 0
  echo error: the noise analysis did not finish
  quit 1
end

* input-referred density and transconductance at 1 Hz, the 31st point
setplot noise1
let start_hz = frequency[0]
let one_hz = frequency[30]
let density_uv = 1e6 * inoise_spectrum[30]
let gm_us = onoise_spectrum[30] / inoise_spectrum[30]
if (length(frequency) ne 61) or (abs(start_hz - 1m) > 1e-9) or (abs(one_hz - 1) > 1e-6) or not (density_uv > 0) or not (gm_us > 0)
  echo error: the noise sweep is not whole from $&start_hz Hz
  quit 1
end
print density_uv gm_us

* spectrum for the model
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.txt inoise_spectrum
.endc

.end
