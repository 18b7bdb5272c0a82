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
3.3 V rail. All analog and hv logic uses sg13_hv devices on 3.0 V to
3.6 V and 0 C to 70 C. An hv down-shifter passes the bit and an inverted clock to the 1.2 V
domain for a sinc2 decimator, which is not built yet.

```
        vdd (3.0-3.6 V)                                  vdd_logic (1.2 V)
  clk --+--------------+-------------+                        |
        |              |             |                        |
   +----v-----+  d +---v----+ en +---v-----+  q     +---------v--+ bit_logic +------------+
   |comparator+--->|retimer +--->|dac_core |  ----->|level_down  +---------->| decimator  |
   |StrongARM |    |DFF, RTZ|    |PTAT core|        |(bit, clk)  +clk_logic->| (not built)|
   |+ SR latch|    |  gate  |    |+ output |        +------------+           +------------+
   +-^----^---+    +--------+    +----+----+
     |    | vref (1.0 V)              | 2 uA pulses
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
| vref | input | 1.0 V | comparator reference, expected through 10 kOhm with 100 pF to vss |
| electrode | inout | about 1.0 V | DAC output and comparator input |
| bit_logic | output | vdd_logic | retimed bit for the decimator |
| clk_logic | output | vdd_logic | inverted clock, so the decimator samples at the falling edge of clk |

## Blocks

| Block | File | Function |
|---|---|---|
| dac_core | circuits/dac_core.spice | PTAT core (NMOS pair 1:8 in weak inversion, rppd resistor, PMOS mirror), NMOS and wide-swing PMOS cascodes, start-up device, cascoded output mirror, off switches |
| comparator | circuits/comparator.spice | PMOS-input StrongARM that resets while clk is high and decides at the falling edge, NOR SR latch that holds through the reset |
| retimer | circuits/retimer.spice | static master-slave flip-flop on the rising edge with asynchronous clear, delayed clock, RTZ gate en = q AND delayed clk |
| level_down | circuits/level_down.spice | hv inverters on vdd_logic for the bit and the inverted clock |
| top level | circuits/feedback_dac.spice | connects the four blocks, included by the whole-loop benches |

## Results

Every figure below comes from the schematic with estimated wire loads (no block is drawn yet),
from `signoff run signoff/feedback_dac.toml` on 2026-12-22. Nothing here is extracted.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Pulse current (dac_pulse.current_ua) | 1.4 to 2.6 uA | 1.90 | 1.58 | 2.40 |
| Pulse charge shift, 3.0 V to 3.6 V (dac_supply.charge_shift_pct) | < 1% | 0.082 | 0.126 | 0.056 |
| Pulse charge shift, 100 mV 1 MHz ripple (dac_ripple.charge_shift_pct) | < 1% | 0.0029 | 0.0046 | 0.0054 |
| Settling to 1% after enable (dac_enable.settle_us) | <= 20 us | 5.42 | 6.47 | 4.80 |
| Enable overshoot (dac_enable.overshoot_pct) | <= 10% | 0.0 | 0.0 | 0.0 |
| Current error after a supply ramp (dac_powerup.current_error_pct) | <= 1% | 0.0 | 0.0 | 0.0 |
| Comparator offset sigma, 30 samples (comparator_offset.offset_mv) | < 5 mV | 1.82 |  |  |
| Bitstream density at 0.3 uA (loop.density) | 0.255 to 0.345 at tt | 0.320 | 0.383 | 0.258 |
| Electrode error over 128 cycles (loop.electrode_error_mv) | <= 10 mV | 2.30 | 1.72 | 3.12 |
| Down-shifter capture errors (loop.shifter_errors) | 0 | 0 | 0 | 0 |
| Supply current at 0.9 of full scale (loop_full.idd_ua) | < 6 uA at tt | 1.78 |  |  |
| Decision moves during the clk-high reset (quantizer_hold.hold_errors) | 0 | 0 | 0 | 0 |
| Highest en before the first decision (loop_powerup.early_enable_v) | <= 0.3 V | 0.082 | 0.097 | 0.061 |

The density row is held at tt only. At the other corners the density follows the corner's own
pulse charge, as it must, and is printed for reference. The SNDR, dead-zone, idle-tone and
agreement rows need the Python model, and the decimator rows need the decimator, so they are
open in signoff/pending, as are the layout of the DAC core and its extracted figures.

## Running it

The whole loop at the typical corner, printing the bitstream density and the electrode error:

    make loop

Another corner is `make loop CORNER=slow_cold`. The tests (unit tests of the measurement
scripts, then `signoff run` on every configuration in signoff/, then the open items):

    make test

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff`
command, which runs every bench at the corners of the locked limits and judges each figure.
Only a run whose last line reads SIGNOFF PASS is signed off. Until then `signoff run` ends in
SIGNOFF OPEN, and signoff/pending lists every row that is not met or not built, with its reason.
Python 3 runs the measurement scripts in benches/ and needs nothing beyond the standard library.

## Documents

- doc/design_review.rst: the faults found in the plan before design, and what covers each
- doc/design_notes.rst: failures met during design, with cause and fix
