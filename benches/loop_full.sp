Whole loop supply current at 0.9 of full scale
.param iin=0.9u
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

* reference and solution, Iin set once the pulse charge is known
Vref vref_source 0 {vref}
Vsolution solution 0 {vref}

* The capture flip-flop is held out of reset from the start: a reset edge on it made ngspice stall.
Rcapture_reset vdd_logic capture_reset 1k

* second DAC on its own supply, one half-period pulse for the corner's pulse charge
Vdd_probe vdd_probe 0 {vdd}
Venable enable_source 0 pulse(0 {vdd} 100u 20n 20n 488.28u 2)
Venable_n enable_n_source 0 pulse({vdd} 0 100u 20n 20n 488.28u 2)
Renable enable_source enable 1k
Renable_n enable_n_source enable_n 1k
Xprobe vdd_probe 0 enable enable_n probe_out flat dac_core
Vprobe_out probe_out 0 {vref}

.ic v(electrode)={vref}

.control
save i(vprobe_out)
tran 1u 700u
let probe_charge = -1
meas tran probe_charge integ i(vprobe_out) from=90u to=700u
let full_scale = probe_charge*1024
let iin_set = 0.9*full_scale
print full_scale iin_set
alter iin dc = iin_set

save i(vdd) v(clk) v(vref) v(xdut.en) v(xdut.xdac.r_ptat) v(xdut.xdac.r_flat)
* 8 cycles to settle from the .ic at lock, then 32 averaged
tran 1u 40.1m 0 5u
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=7.8125m to=39.0625m
let idd_ua = -idd_avg*1e6
print idd_ua
meas tran vref_v avg v(vref) from=7.8125m to=39.0625m

* mode read-back: the mean of v(r_ptat) - v(r_flat) over the counted cycles, over the fraction of
* the time that en is high, is its mean while a pulse runs, about +57 mV in flat mode and -57 mV in
* PTAT mode at tt (both ends sit near vss between pulses). Peaks would not do: each turn-on and
* turn-off swings the difference by tens of mV either way.
let xdut_xdac_mode = v(xdut.xdac.r_ptat) - v(xdut.xdac.r_flat)
let enabled = v(xdut.en)/vsup
let mode_sum = 0
let enabled_sum = 0
meas tran mode_sum integ xdut_xdac_mode from=7.8125m to=39.0625m
meas tran enabled_sum integ enabled from=7.8125m to=39.0625m
if enabled_sum le 0
  echo error: en never rose over the counted cycles
  quit 1
end
let mode_mv = 1e3*mode_sum/enabled_sum
print mode_mv
.endc
.end
