Whole loop, 128 cycles from lock at 0.3 uA
.param iin=0.3u
.param vref=1.0
.include benches/loop_surroundings.inc
.csparam vsup={vdd}

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* clock
* It starts low because ngspice finds no operating point with clk high and the electrode set.
* The first rise at 2^-13 s keeps the source's period arithmetic exact, as the 2^-10 s period is.
* With a 100 us delay, which ngspice cannot hold exactly, the time within the period rounds to just
* under a whole period at rising edges 2, 4, 8 and 128, and the solver stalled at edges 4, 8 and 128.
Vclk clk_source 0 pulse(0 {vdd} 122.0703125u 100n 100n 488.18u 976.5625u)

* power-on reset, released after the first rising edge and before the first decision
Vreset reset_source 0 pwl(0 0 300u 0 300.1u {vdd})

* reference and solution
Vref vref_source 0 {vref}
Vsolution solution 0 {vref}

* The capture flip-flop is held out of reset from the start: a reset edge on it made ngspice stall.
Rcapture_reset vdd_logic capture_reset 1k

.ic v(electrode)={vref}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.q) v(captured) v(electrode) v(solution) v(vref) v(xdut.en) v(xdut.xdac.r_ptat) v(xdut.xdac.r_flat)
* The .ic starts the loop at lock, so 8 cycles settle it ahead of the 128 that are counted.
tran 1u 134.8m 0 5u
let q = v(xdut.q)
wrdata loop.txt clk q captured electrode solution
meas tran vref_v avg v(vref) from=7.8125m to=132.8125m

* mode read-back: the mean of v(r_ptat) - v(r_flat) over the counted cycles, over the fraction of
* the time that en is high, is its mean while a pulse runs, about +57 mV in flat mode and -57 mV in
* PTAT mode at tt (both ends sit near vss between pulses). Peaks would not do: each turn-on and
* turn-off swings the difference by tens of mV either way.
let xdut_xdac_mode = v(xdut.xdac.r_ptat) - v(xdut.xdac.r_flat)
let enabled = v(xdut.en)/vsup
let mode_sum = 0
let enabled_sum = 0
meas tran mode_sum integ xdut_xdac_mode from=7.8125m to=132.8125m
meas tran enabled_sum integ enabled from=7.8125m to=132.8125m
if enabled_sum le 0
  echo error: en never rose over the counted cycles
  quit 1
end
let mode_mv = 1e3*mode_sum/enabled_sum
print mode_mv
.endc
.end
