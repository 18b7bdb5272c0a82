dac pulse charge over temperature

.param vref=1.0
.include benches/flat_pin.inc

* supply and enable
Vsupply vdd 0 {vdd}
Venable enable_source 0 pulse(0 {vdd} 10u 20n 20n 488u 976.5625u)
Venable_n enable_n_source 0 pulse({vdd} 0 10u 20n 20n 488u 976.5625u)
Renable enable_source en 1k
Renable_n enable_n_source en_n 1k

* electrode
Vout out 0 {vref}

Xdac vdd 0 en en_n out flat dac_core

.control
save i(vout) v(out) v(xdac.r_ptat) v(xdac.r_flat)

* run one pulse at 0 C, 27 C and 70 C, in plots tran1, tran2 and tran3
* The option replaces the corner's .temp for the analyses that follow; each log line
* 'Doing analysis at TEMP' shows the temperature that the models were evaluated at.
foreach celsius 0 27 70
  option temp=$celsius
  tran 50n 520u 0 200n
  let charge = -1
  let current = -1
  let electrode = -1
  let mode = 0
  meas tran charge integ i(vout) from=10u to=520u
  meas tran current avg i(vout) from=110u to=498u
  meas tran electrode avg v(out) from=110u to=498u
  let xdac_mode = v(xdac.r_ptat) - v(xdac.r_flat)
  meas tran mode avg xdac_mode from=110u to=498u
  if (charge le 0) or (current le 0) or (electrode le 0) or (mode eq 0)
    echo error: the pulse at $celsius C was not measured
    quit 1
  end
end

* gather the three runs
let charge_0c = tran1.charge
let charge_27c = tran2.charge
let charge_70c = tran3.charge
let vref_v = tran2.electrode
print vref_v

* mode read-back at 27 C: +59 mV in flat mode, -59 mV in PTAT mode
let mode_mv = 1e3 * tran2.mode
print mode_mv

* scale charges and currents
let pulse_charge_0c_pc = 1e12 * charge_0c
let pulse_charge_27c_pc = 1e12 * charge_27c
let pulse_charge_70c_pc = 1e12 * charge_70c
let pulse_current_0c_ua = 1e6 * tran1.current
let pulse_current_27c_ua = 1e6 * tran2.current
let pulse_current_70c_ua = 1e6 * tran3.current
print pulse_charge_0c_pc pulse_charge_27c_pc pulse_charge_70c_pc
print pulse_current_0c_ua pulse_current_27c_ua pulse_current_70c_ua

* compare over the 70 K span
compose charges values charge_0c charge_27c charge_70c
let tc_box_ppm = 1e6 * (vecmax(charges) - vecmin(charges)) / (charge_27c * 70)
let tc_slope_ppm = 1e6 * (charge_70c - charge_0c) / (charge_27c * 70)
print tc_box_ppm tc_slope_ppm

* refer the drift to the input, one pulse charge per 1024 Hz clock period
let full_scale_drift_pa = tc_slope_ppm * 1e-6 * charge_27c * 1024 * 1e12
print full_scale_drift_pa
.endc

.end
