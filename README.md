# Feedback current DAC and quantizer for a delta-sigma potentiostat

This IP closes a first-order continuous-time delta-sigma loop around an electrochemical cell in
IHP SG13G2. The sensor's own charge-transfer resistance and double-layer capacitance
(500 kOhm and 0.32 uF, tau = 0.16 s) are the loop filter. A PMOS-input StrongARM comparator
compares the working electrode with Vref once per 1024 Hz clock, a static flip-flop retimes the
bit, and the DAC sources a 2 uA pulse into the electrode for half a clock period whenever the
electrode sat below Vref. In lock the average DAC current equals the Faradaic current, so the
bitstream density is Iin / (Q fs), with Q of about 0.98 nC and a full scale of about 1 uA.

The DAC is a self-biased weak-inversion PTAT source that is switched fully off between pulses.
Every pulse restarts the core from zero through its start-up device. Power cycling is meant to
reset the charge trapped at the oxide interface, which is behind the devices' flicker noise, so
that less of it reaches the 1 Hz band. The reference paper (A low-power all-MOS delta-sigma ADC
for the potentiostatic biasing and amperometric read-out of electrochemical sensors) describes
the technique in Section IV and reports about 3 dB less flicker noise power on its own chip in
Section VI. Nothing in this project measures that benefit, because ngspice's devices are silent
in transient, so every noise figure here is a .noise estimate of the continuously biased core
and takes no credit for power cycling. Cascodes in the core and the output keep the pulse charge independent of the
3.3 V rail. A static pin, flat, swaps the core's rppd resistor for an rsil string, whose rise with
temperature follows that of the PTAT voltage, so that the conversion gain is nearly flat (box TC of
7 to 69 ppm/K over 0 to 70 C, a simulated nominal, against about +3,080 ppm/K in the PTAT mode
that the specification names and that an open pin selects). All analog and hv logic uses sg13_hv devices on 3.0 V to
3.6 V and 0 C to 70 C. An hv down-shifter passes the bit, an inverted clock and the reset to the
1.2 V domain, where a sinc2 decimator in SystemVerilog divides by 512 to give a 19-bit word at
2 Hz. A Python model of the loop, fed at each corner with the simulated pulse, noise and offset,
carries the SNDR, dead-zone and idle-tone figures that no transistor run can reach. The user guide
with every figure is doc/datasheet.rst.

```
        vdd (3.0-3.6 V)                                  vdd_logic (1.2 V)
  clk --+--------------+-------------+                        |
        |              |             |                        |
   +----v-----+  d +---v----+ en +---v-----+  q     +---------v--+ bit_logic     +-----------+
   |comparator+--->|retimer +--->|dac_core |  ----->|level_down  +-------------->| decimator |-> word[18:0]
   |StrongARM |    |DFF, RTZ|    |PTAT core| clk -->| bit, clk,  +-clk_logic---->| sinc2/512 |-> valid
   |+ SR latch|    |  gate  |    |+ output |reset_n>| reset_n    +-reset_logic_n>|           |
   +-^----^---+    +--------+    +----+----+        +------------+               +-----------+
     |    | vref (0.7-1.0 V)          | 2 uA pulses
     |    +--- reference              v
     +------------------------- electrode --+-- Rct 500k --+-- solution = Vref
                                            +-- Cdl 0.32u -+
                                            +-- Iin -------+
```

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Logic supply vdd_logic | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock | | 1024 | | Hz |
| Vref, reference and solution | 0.7 | 1.0 | 1.0 | V |
| Gain drift, box TC of the pulse charge over 0 to 70 C, PTAT mode (flat low) | | +3,080 | | ppm/K |
| Gain drift, box TC of the pulse charge over 0 to 70 C, flat mode (flat high), simulated nominal | | 7 to 69 | | ppm/K |
| Pulse current, untrimmed | 1.4 | 2.0 | 2.6 | uA |
| Pulse length | | 488 | | us |
| Full scale (Q fs) | | 1.0 | | uA |

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | 3.3 V | supply of all analog blocks and hv logic |
| vdd_logic | supply | 1.2 V | down-shifter output stage and decimator |
| clk | input | vdd | 1024 Hz, 50% duty, parked low when stopped |
| reset_n | input | vdd | asynchronous clear of the retimer, keeps the DAC off until the first decision |
| vref | input | 0.7 V to 1.0 V | comparator reference, expected through 10 kOhm with 100 pF to vss |
| electrode | inout | about vref | DAC output and comparator input |
| flat | input | vdd | gain mode, static: low or open picks the rppd string (PTAT current, the specification's mode), high (above 0.66 vdd) the rsil string (gain nearly flat in temperature); change it with reset_n low or discard the next two words |
| bit_logic | output | vdd_logic | retimed bit for the decimator |
| clk_logic | output | vdd_logic | inverted clock, so the decimator samples at the falling edge of clk |
| reset_logic_n | output | vdd_logic | reset_n shifted down, drives the decimator's rst_n so both domains leave reset together |
| word[18:0] | output | vdd_logic | decimator word, a constant density d reads d times 262,144 |
| valid | output | vdd_logic | one clk_logic cycle high for each settled word, low for the first frame after reset |
| over_range | output | vdd_logic | set with word: one of the word's two frames or the frame before them held no zero, so the input was beyond full scale and the electrode was not held; low until the first valid word after reset |
| under_range | output | vdd_logic | set with word: one of those frames held no one, so the input was below zero |

## Blocks

| Block | File | Function |
|---|---|---|
| dac_core | circuits/dac_core.spice, layout/dac_core.py | PTAT core (NMOS pair 1:8 in weak inversion, rppd or rsil resistor picked by flat, PMOS mirror), NMOS and wide-swing PMOS cascodes, start-up device, cascoded output mirror, off switches, mode inverters and half-latch pull-down |
| comparator | circuits/comparator.spice, layout/comparator.py | PMOS-input StrongARM that resets while clk is high and decides at the falling edge, NOR SR latch that holds through the reset |
| retimer | circuits/retimer.spice, layout/retimer.py | static master-slave flip-flop on the rising edge with asynchronous clear, delayed clock, RTZ gate en = q AND delayed clk |
| level_down | circuits/level_down.spice, layout/level_down.py | hv inverters on vdd_logic for the bit, the inverted clock and the reset |
| decimator | rtl/decimator.sv, flow/ | sinc2 by 512 on clk_logic: two 19-bit integrators, a 9-bit phase counter, two combs at 2 Hz, out-of-range flags from the last three frames; stock OpenROAD flow on sg13g2_stdcell |
| top level | circuits/feedback_dac.spice | connects the four analog blocks, included by the whole-loop benches |
| model | model/ | Python model of the loop: the cell integrated exactly between decisions, the simulated pulse, DAC noise from .noise, the comparator's offset and .noise as threshold |

## Layout

Every analog block is drawn by a short KLayout Python script in layout/ that places the kit's
PCells and wires them with straight segments (layout/draw.py holds the shared drawing helpers).
`make layout` writes build/gds/CELL.gds for each block.

- dac_core: the 1:8 pair is a common-centroid 3 by 3 array of four-finger devices (12 um by
  2 um fingers) with the unit device XM1 in its centre, ringed by dummies and a ptap guard ring.
  No Metal4 crosses a unit's gate, which the script checks. The PMOS mirror and output devices
  share one interdigitated row with dummies at its ends, and the five 23.2 um rppd runs lie side
  by side between two dummy runs. The flat mode's 40 rsil runs of 110 um stand in a column of
  their own on the right between two dummy runs, and each string's switch sits beside its low
  end, whose net (r_ptat, r_flat) is labelled.
- comparator: the input pair is two rows of four 4 um fingers a side in ABBA/BAAB order with end
  dummies, in one n-well with its own ntap ring. The latch pair, the regeneration pair, the reset
  switches and the NOR latch are mirror images about the pair's axis, and the clock buffers sit
  off the axis and drive both halves by equal Metal4 branches. The wiring of drain_p and drain_n,
  and of out_p and out_n, matches within 0.1 fF (`python3 layout/wiring_balance.py
  build/extracted/comparator.spice`).
- retimer: an NMOS row in a ptap ring under a PMOS row in one n-well with an ntap ring,
  series stacks on shared diffusion, the 150 fF delay capacitor beside its first delay stage.
- level_down: one column of hv inverters a stage, the PMOS in their own n-well on vdd_logic,
  at least 1.62 um inside the cell edge. A vdd well placed beside the cell must keep the kit's
  1.8 um spacing between wells on different nets.

![DAC core layout](doc/dac_core_layout.png)
![Comparator layout](doc/comparator_layout.png)

The pictures are generated from the GDS by layout/plot_layout.py (`make doc/CELL_layout.png`).
The figures below come from `signoff run` of each block's own configuration in the CI run of
2026-12-24 (see Results), on Magic's extraction of the drawn cell. The kit's KLayout deck ran without its density and
antenna rules.

| Block | Size | Extracted wiring capacitance | DRC (kit's KLayout deck) | LVS |
|---|---|---|---|---|
| dac_core | 192.1 um by 112.6 um (21,630 um2) | 960 fF | 0 errors | 82 devices and 6 ports match |
| comparator | 31.4 um by 45.9 um (1,440 um2) | 67.7 fF | 0 errors | 28 devices and 7 ports match |
| retimer | 70.3 um by 16.8 um (1,183 um2) | 103.6 fF | 0 errors | 47 devices and 8 ports match |
| level_down | 25.0 um by 16.6 um (416 um2) | 19.2 fF | 0 errors | 14 devices and 8 ports match |

In the extracted comparator drain_p and drain_n carry 9.440 fF and 9.442 fF of wiring (a
difference of -0.002 fF), out_p and out_n 6.111 fF and 6.029 fF (+0.083 fF).

## Results

The figures below come from `signoff run` on every configuration in signoff/ in the CI run on a
clean clone of 2026-12-25 that took 1740 s. Each figure's source is marked: *extracted* where the drawn
blocks are simulated with their extracted capacitances, *model* where the Python model of the
modulator gives the figure (fed with the pulse, noise, offset and decision noise simulated at the
corner on the extracted blocks), and *logic* for the decimator's Icarus benches and its OpenROAD
flow. In signoff/feedback_dac.toml each block is Magic's extraction with the shorted dummies
dropped and the parallel fingers merged, each resistor run's body net folded onto its terminals
and, in the DAC core, the static mode nets' couplings moved to vss (`make netlist` writes
build/reduced/CELL.spice); each block's own configuration simulates Magic's netlist as it is. The wire loads between the blocks
are estimates in circuits/feedback_dac.spice, and the decimator's first flip-flop and reset
buffer in the loop benches are the kit's standard cells from their SPICE netlists.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Pulse current, extracted (dac_pulse.current_ua) | 1.4 to 2.6 uA | 1.92 | 1.60 | 2.43 |
| Pulse current, 30 mismatch samples, extracted | every sample 1.4 to 2.6 uA | 1.88 to 1.96 | 1.55 to 1.63 | 2.37 to 2.47 |
| Pulse charge shift, 3.0 V to 3.6 V (dac_supply.charge_shift_pct), extracted | < 1% | 0.104 | 0.139 | 0.089 |
| Pulse charge shift, 100 mV 1 MHz ripple, worst of four phases (dac_ripple.charge_shift_pct), extracted | < 1% | 0.0059 | 0.0109 | 0.0054 |
| Settling to 1% after enable (dac_enable.settle_us), extracted | <= 20 us | 5.54 | 6.58 | 4.84 |
| Enable overshoot (dac_enable.overshoot_pct), extracted | <= 10% | 0.13 | 0.22 | 0.15 |
| Current error after a supply ramp (dac_powerup.current_error_pct), extracted | <= 1% | 0.0 | 0.0 | 0.0 |
| DAC output noise at 1 Hz, .noise estimate (dac_noise.density_pa), extracted | <= 150 pA/sqrt(Hz) | 77.6 | 68.7 | 90.7 |
| DAC output noise, rms over 1 mHz to 1 Hz (dac_noise.rms_pa), extracted | | 234 | 206 | 277 |
| Comparator offset sigma, 30 samples (comparator_offset.offset_mv), extracted | < 5 mV | 1.64 | 1.51 | 1.80 |
| Comparator systematic offset, no mismatch, Magic's netlist (comparator_offset.offset_mv) | -1 to +1 mV | 0.25 | 0.25 | 0.25 |
| Comparator input noise at 1 Hz, .noise estimate (comparator_noise.density_uv), extracted | <= 15 uV/sqrt(Hz) | 7.94 | 7.63 | 8.38 |
| Bitstream density at 0.3 uA (loop.density), extracted | 0.255 to 0.345 at tt | 0.313 | 0.383 | 0.250 |
| Electrode error over 128 cycles (loop.electrode_error_mv), extracted | <= 10 mV | 2.55 | 1.91 | 3.12 |
| Down-shifter capture errors (loop.shifter_errors), extracted | 0 | 0 | 0 | 0 |
| Supply current at 0.9 of full scale (loop_full.idd_ua), extracted | < 6 uA at tt | 1.80 |  |  |
| Decision moves during the clk-high reset (quantizer_hold.hold_errors), extracted | 0 | 0 | 0 | 0 |
| Highest en before the first decision (loop_powerup.early_enable_v), extracted | <= 0.3 V | 0.157 | 0.197 | 0.104 |
| Retimer enable glitches (retimer_bench.en_glitches), extracted | 0 | 0 | 0 | 0 |
| Down-shifter capture errors (level_down_bench.shifter_errors), extracted | 0 | 0 | 0 | 0 |
| Down-shifter reset errors (level_down_bench.reset_errors), extracted | 0 | 0 | 0 | 0 |
| Down-shifter reset delay (level_down_bench.reset_delay_ns), extracted | <= 1000 ns | 20.1 | 23.0 | 18.1 |
| SNDR, half scale at OSR 512, DAC noise, worst of 8 seeds (model.sndr_db), model | >= 58 dB | 66.58 | 66.70 | 66.99 |
| SNDR with the comparator's .noise and decision noise, worst of 8 seeds (model.sndr_total_db), model | >= 58 dB | 64.11 | 63.17 | 65.01 |
| Comparator decision noise, rms (model.decision_noise_uv), extracted | printed | 320 | 304 | 318 |
| Density, model against transistors, 128 cycles at 30% of full scale (agreement.density_error), model and extracted | <= 0.02 | 0.0078 | 0.0078 | 0.0078 |
| Pulse charge, loop's charge balance against the model (agreement.charge_error_pct), model and extracted | <= 1% | 0.026 | 0.034 | 0.010 |
| Widest dead zone at OSR 16 (model.deadzone_osr16_pct), model | >= 3% | 10.21 | 10.21 | 10.20 |
| Widest dead zone at OSR 512 (model.deadzone_osr512_pct), model | <= 0.5% | 0.29 | 0.29 | 0.29 |
| Offset band at the ends of the transfer (model.offset_band_low_pct, _high_pct), model | printed | 0 / 0 | 0 / 0 | 0 / 0 |
| Largest idle tone, no dither (model.idle_tone_plain_dbfs), model | printed, no limit | -54.7 | -57.8 | -58.0 |
| Largest idle tone with the DAC noise (model.idle_tone_dithered_dbfs), model | printed, no limit | -68.4 | -68.9 | -69.1 |
| Pulse current at Vref 0.7 V (pulse_current_vref_low), extracted | 1.4 to 2.6 uA | 1.92 | 1.60 | 2.43 |
| Comparator offset sigma at Vref 0.7 V, 30 samples, extracted | < 5 mV | 1.69 | | |
| Comparator input noise at 1 Hz at Vref 0.7 V, .noise estimate, extracted | <= 15 uV/sqrt(Hz) | 7.96 | 7.67 | 8.40 |
| Electrode error at Vref 0.7 V (loop_electrode_error_vref_low), extracted | <= 10 mV | 2.66 | 1.95 * | 3.12 * |
| Bitstream density at 0.3 uA at Vref 0.7 V (loop_density_vref_low), extracted | 0.255 to 0.345 at tt | 0.3125 | 0.383 * | 0.250 * |
| Vref read back from the comparator's reference pin in that loop run (loop.vref_v), extracted | 0.69 to 0.71 V | 0.700 | 0.700 * | 0.700 * |
| SNDR at Vref 0.7 V, DAC noise (model_sndr_vref_low), model | >= 58 dB | 66.58 | 66.70 * | 66.99 * |
| SNDR at Vref 0.7 V with the comparator's noise (model_sndr_total_vref_low), model | >= 58 dB | 64.12 | 63.00 * | 65.22 * |
| Vref of the model's own pulse record (model.vref_v), model | 0.69 to 0.71 V | 0.700 | 0.700 * | 0.700 * |
| Pulse current, flat mode (flat_pulse_current), extracted | 1.4 to 2.6 uA | 1.91 | 1.67 | 2.23 |
| Pulse current, flat mode, 30 mismatch samples (flat_pulse_current_mismatch), extracted | every sample 1.4 to 2.6 uA | 1.87 to 1.95 | 1.63 to 1.71 | 2.19 to 2.27 |
| Pulse charge shift, 3.0 V to 3.6 V, flat mode (flat_supply_charge_shift), extracted | < 1% | 0.104 | 0.141 | 0.088 |
| Pulse charge shift, 100 mV 1 MHz ripple, flat mode (flat_ripple_charge_shift), extracted | < 1% | 0.0060 | 0.0108 | 0.0056 |
| Settling to 1% after enable, flat mode (flat_enable_settling), extracted | <= 20 us | 5.60 | 6.54 | 5.05 |
| Enable overshoot, flat mode (flat_enable_overshoot), extracted | <= 10% | 0.22 | 0.13 | 0.16 |
| Current error after a supply ramp, flat mode (flat_powerup_current_error), extracted | <= 1% | 0.0 | 0.0 | 0.0 |
| DAC output noise at 1 Hz, flat mode (flat_dac_noise_density), extracted | <= 150 pA/sqrt(Hz) | 77.1 | 71.5 | 83.8 |
| Box TC of the pulse charge over 0, 27 and 70 C, flat mode (flat_gain_temperature_coefficient), extracted | -150 to 150 ppm/K | 36 | 7 | 69 |
| Mode read-back v(r_ptat) - v(r_flat), PTAT / flat mode (ptat_mode_readback, flat_mode_readback), extracted | <= -30 / >= 30 mV | -57.4 / +57.3 | -52.1 / +52.3 | -65.7 / +65.4 |
| Bitstream density at 0.3 uA, flat mode (flat_loop_density), extracted | 0.255 to 0.345 at tt | 0.3125 | stalled * | 0.266 * |
| Electrode error, flat mode (flat_loop_electrode_error), extracted | <= 10 mV | 2.49 | stalled * | 3.24 * |
| SNDR, flat mode, DAC noise / with the comparator's noise (flat_model_sndr, flat_model_sndr_total), model | >= 58 dB | 66.87 / 64.16 | 66.91 / 63.39 * | 67.15 / 64.57 * |
| Mode change inside a pulse, 100 us edge: rise / fall position between the modes' charges (mode_change_*_position), extracted | 0 to 1 | | | 0.49 / 0.75 |
| Mode change inside a pulse: largest charge over PTAT mode's (mode_change_ratio), extracted | <= 1.1 | | | 0.980 |
| Pulse current, flat pin on 100 MOhm from vdd/2 (open_flat_pulse_current), extracted | 1.4 to 2.6 uA | 1.92 | 1.60 | 2.43 |
| Supply current at 0.9 of full scale, flat pin on 100 MOhm from vdd/2 (open_flat_supply_current), extracted | 1.71 to 1.89 uA at tt | 1.80 * | | |
| Box TC of the pulse charge over 0, 27 and 70 C (dac_tc.tc_box_ppm), extracted | printed | +3,083 ppm/K | +3,093 ppm/K | +3,075 ppm/K |
| Electrode leakage, DAC off, comparator clocked, gshunt = 0, at Vref 1.0 V / 0.7 V (leakage.leakage_pa), extracted | stretch goal -10 to 10 pA | | | -3.11 / -5.43 pA |
| Noise of a reading, 1 mHz to 1 Hz, Vref 1.0 V / 0.7 V (model.noise_band_pa), model | printed | 98.2 / 98.6 pA | | |
| Allan deviation of the 2 Hz readings at 100 s, Vref 1.0 V / 0.7 V (model.allan_100s_pa), model | printed | 34.9 / 35.1 pA | | |
| Decimator bench failures (decimator_bench.failures), logic | 0 | 0 | | |
| Decimator unknown outputs after reset (decimator_bench.reset_unknowns), logic | 0 | 0 | | |
| Decimator route violations (decimator_flow.violations), logic | 0 | 0 | | |
| Decimator DRC errors other than density and fill (decimator_flow.drc_errors), logic | 0 | 0 | | |
| Decimator setup / hold slack, worst of all path groups, slow Liberty corner, 5% derate, logic | >= 0 ns | 8.01 / 0.395 | | |
| Decimator setup / hold slack, worst of all path groups, fast Liberty corner, 5% derate, logic | >= 0 ns | 9.16 / 0.165 | | |
| Decimator clk_logic group setup / hold slack, slow / fast, logic | >= 0 ns | 488,277 / 0.395, 488,279 / 0.165 | | |
| Decimator reset release group slack (10 ns bound), slow / fast, logic | >= 0 ns | 8.01 / 9.16 | | |
| Decimator range-flag mismatches against the bench's reference and its known counts (decimator_flag_failures), logic | 0 | 0 | | |
| First unflagged word after an excursion beyond either end, against the settled words (model_excursion_word_error), model | <= 0.1% of full scale | 0.017 | 0.017 | 0.020 |
| Input beyond Q fs / below zero at which over_range / under_range first rises (model.over_flag_beyond_na, model.under_flag_beyond_na), model | printed | 1.80 / 1.28 nA | 1.55 / 1.34 nA | 2.31 / 1.28 nA |
| Density at 1.2 uA / -0.2 uA, 32 cycles from lock (out_of_range_over_density, out_of_range_under_density), extracted | 1 / 0 | 1 / 0 * | | |
| Electrode charge balance beyond the range, 1.2 uA / -0.2 uA (out_of_range_charge_balance), extracted | <= 10% | 0.032 / 0.002 * | | |

Figures marked * come from `make vref-low` (doc/vref_low.rst), `make flat-loop`
(doc/flat_loop.rst), `make flat-open` (doc/flat_open.rst) and `make out-of-range`
(doc/out_of_range.rst), because CI runs the loop and model rows at Vref 0.7 V and in flat mode at
tt alone, and the open pin's supply current and the loop beyond its range not at all.
In `make flat-loop` the loop at slow_cold stopped at 8.91 ms with ngspice's 'timestep too small'
at a rising clk edge, the numerical stall that the design notes follow through the loop benches,
and gave no figure ("stalled"). The density row is held at tt only. At the other corners the density follows the corner's own
pulse charge, as it must, and is printed for reference. The SNDR rows are the worst of eight
fixed noise seeds. Their mean and spread are 67.53 dB and 1.39 dB at tt for model.sndr_db and
64.81 dB and 1.58 dB for model.sndr_total_db. The decision noise is an estimate from the gain and
the integration capacitance of one decision (see the datasheet). The noise figures are .noise
estimates of continuously biased circuits (see above on power cycling). The same rows at the
crossings of the specification's ranges are in doc/crossings.rst. The decimator's figures are
printed in the tt column because its benches simulate no analog corner, and the flow times its
own slow and fast Liberty corners. The locked slack rows take the worst path of all groups, which
is the reset release bound for setup. doc/rows.rst, included in the datasheet, lists every row
with its limit.

## Running it

The whole loop at the typical corner, printing the bitstream density and the electrode error:

    make loop

Another corner is `make loop CORNER=slow_cold`. The tests (unit tests of the measurement scripts,
the model and the datasheet tools in build/venv, every block's GDS and merged netlist, then
`signoff run` on every configuration in signoff/, side by side, then the open items):

    make test

On a clean clone with an empty HOME, `.ci/run` on 8 cores took 1773 s on 2026-12-25 (`signoff
run` of feedback_dac 1668 s: 1505 s for its 83 rows, 162 s for its five planted faults, with the
other configurations beside it), under the 30-minute target by 27 s. Its child processes took
196.3 core-minutes of CPU time, which `.ci/run` prints at the end of its log. A machine with 2
cores must finish CI within 120 minutes, so that sum must stay under 200 core-minutes. The range
flags add well under a core-minute by their own run times (the decimator bench's new cases, about
1 s of model a corner and some 6 s of unit tests). The runs before them, on the same benches
otherwise, took 1740 s and 183.4 core-minutes and 1590 s and 186.5, and one earlier run took
1832 s and 221.8 for nearly the same work, over both targets, so the time moves by more than the
work does and neither margin is safe. The next run, with the bench's cases regrouped, took
1591 s and 189.5 core-minutes, and the last, on the final sources (the testbenches sharing one
instance of the decimator, one helper for the cell's window), 1690 s and 195.2 core-minutes, with
the same value in every row. The whole-loop benches are most of the work, and with the flat mode nine loop runs of
about 16 minutes share eight cores; see the design notes, CI run time, CI within 200
core-minutes and CI over 30 minutes with the flat mode.

The blocks' GDS alone is `make layout` (build/gds/CELL.gds). Some runs are too long for
CI and are make targets whose results are recorded in doc/:

| Target | Run | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | doc/crossings.rst |
| `make vref-low` | the loop and model rows at Vref 0.7 V at slow_cold and fast_hot, which CI leaves out | doc/vref_low.rst |
| `make flat-loop` | the loop and model rows in flat mode at slow_cold and fast_hot, which CI leaves out | doc/flat_loop.rst |
| `make flat-open` | the whole loop's supply current with the flat pin on 100 MOhm from vdd/2, at tt | doc/flat_open.rst |
| `make out-of-range` | the whole loop at 1.2 uA and -0.2 uA, beyond its range, 32 cycles from lock at tt, with the electrode's charge balance | doc/out_of_range.rst |
| `make long_run` | the loop on transistors through the down-shifter and the decimator in d_cosim, 2080 cycles at tt | doc/long_run.rst |
| `make plots` | the datasheet's curves, from fresh bench runs and the model | doc/*.png |
| `make rows RUN="..."` | the datasheet's table of rows from the last `signoff run` of each configuration | doc/rows.rst |

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff`
command, which runs every bench at the corners of the locked limits and judges each figure.
Only a run whose last line reads SIGNOFF PASS is signed off. Until then `signoff run` ends in
SIGNOFF OPEN, and signoff/pending lists every row that is not met or not built, with its reason.
Python 3 runs the measurement scripts in benches/ with the standard library alone. The model
needs numpy, which `make venv` installs from the package registry into build/venv (pinned in
model/requirements.txt), and the plots need matplotlib in the same venv (doc/plot-requirements.txt).
The layout script and the picture need KLayout's Python module (`klayout`), taken from
`$PYTHON_EXE` when it is set and from `python3` otherwise. The decimator needs Icarus Verilog
(`iverilog`, `vvp`), Yosys with read_slang, and OpenROAD-flow-scripts at `$FLOW_HOME` with its
ihp-sg13g2 platform. The long run needs ngspice's d_cosim with Icarus (ivlng).

## Documents

- doc/design_review.rst: the faults found in the plan before design, and what covers each
- doc/design_notes.rst: failures met during design, with cause and fix
- doc/datasheet.rst: the user guide, with ports, operation, every row at every corner and the curves
- doc/crossings.rst: the crossing runs, with their command, date and table
- doc/long_run.rst: the run of the loop through the decimator, with its command, date and result
- doc/vref_low.rst: the loop and model rows at Vref 0.7 V at slow_cold and fast_hot, with their command, date and verdicts
- doc/flat_loop.rst: the loop and model rows in flat mode at slow_cold and fast_hot, with their command, date and verdicts
- doc/flat_open.rst: the whole loop's supply current with the flat pin open, with its command, date and verdict
