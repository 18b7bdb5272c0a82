electrode leakage, dac held off

.param vref=1.0
.include circuits/feedback_dac.spice
.include benches/flat_pin.inc

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* clock, as the loop benches draw it
Vclk clk_source 0 pulse(0 {vdd} 122.0703125u 100n 100n 488.18u 976.5625u)
Rclk clk_source clk 1k
Cclk_line clk 0 200f

* reset held low, so the dac never fires
Vreset reset_source 0 0
Rreset reset_source reset_n 1k

* reference buffer output
Vref vref_source 0 {vref}
Rref vref_source vref 10k
Cref vref 0 100p

* electrode held at the reference
Velectrode electrode 0 {vref}

* integrate the source current, 1 mV per pC
* Positive charge flows from the source into the electrode pin, as the sensor current that the
* pulses balance does, so the leakage adds to the measured current with its own sign.
* A meas over the 0.2 mA, nanosecond kickback spikes missed the period mean by 4 pA. The capacitor
* takes the simulator's own steps, so the kickback cancels over a period.
* The .ic holds the bare capacitor through the operating point, where it is otherwise singular.
Fcharge charge 0 Velectrode 1
Ccharge charge 0 1n
.ic v(charge)=0

Xdut vdd 0 vdd_logic clk reset_n vref electrode bit_logic clk_logic reset_logic_n flat feedback_dac

* First-order gear, as in the loop benches: second-order gear stalled at the first falling clk edge.
* The kit's PSP model takes no gmin (it has its own 1e-15 S from drain to source), and gmin from
* 1e-15 to 1e-9 moved the electrode current by under 0.003 pA. 1e-15 keeps any built-in junction
* that later touches the electrode, such as a pad's diode, under 4 fA.
.option maxord=1 gmin=1e-15

.control
save v(charge) v(electrode)

* run five periods without the shunt, then with the configuration's 1 pS
* The runs land in plots tran1 and tran2. Each samples the charge in the quiet low phase, 122 us
* before a rising clk edge. Both operating points first report a singular matrix at the DAC's
* resistor chain, and gmin stepping then settles them.
foreach shunt 0 1e-12
  option gshunt=$shunt
  tran 1u 4.8828125m 0 5u
  let charge_2 = 0
  let charge_3 = 0
  let charge_4 = 0
  let charge_5 = 0
  let electrode_v = 0
  meas tran charge_2 find v(charge) at=1.953125m
  meas tran charge_3 find v(charge) at=2.9296875m
  meas tran charge_4 find v(charge) at=3.90625m
  meas tran charge_5 find v(charge) at=4.8828125m
  meas tran electrode_v avg v(electrode) from=1.953125m to=4.8828125m
  if (charge_2 eq 0) or (charge_3 eq 0) or (charge_4 eq 0) or (charge_5 eq 0) or (electrode_v le 0)
    echo error: a charge sample is missing at gshunt $shunt
    quit 1
  end
end

* read the electrode voltage
let vref_v = tran1.electrode_v
print vref_v

* average each of the last three periods, 1.024 pA per uV on the capacitor
let scale = 1e-9 / 976.5625e-6 * 1e12
let window_3_pa = scale * (tran1.charge_3 - tran1.charge_2)
let window_4_pa = scale * (tran1.charge_4 - tran1.charge_3)
let window_5_pa = scale * (tran1.charge_5 - tran1.charge_4)
let window_shift_pa = window_5_pa - window_4_pa
print window_3_pa window_4_pa window_5_pa window_shift_pa

* average all three, without and with the shunt
* shunt_nodes is the shunt's share in units of V times 1 pS. The electrode is one node; more than 1
* means that the shunt also moves the off DAC's floating nodes, as it does at fast_hot.
let leakage_pa = scale * (tran1.charge_5 - tran1.charge_2) / 3
let leakage_shunt_pa = scale * (tran2.charge_5 - tran2.charge_2) / 3
let shunt_nodes = (leakage_shunt_pa - leakage_pa) / vref_v
print leakage_pa leakage_shunt_pa shunt_nodes
.endc

.end
