* Whole-loop surroundings
.include circuits/feedback_dac.spice
.include benches/flat_pin.inc

* clock wire to the three blocks
Rclk clk_source clk 1k
Cclk_line clk 0 200f

* reset driver
Rreset reset_source reset_n 1k

* reference buffer output
Rref vref_source vref 10k
Cref vref 0 100p

* sensor, returned to the solution node
Rct electrode solution 500k
Cdl electrode solution 0.32u
Iin electrode solution {iin}

Xdut vdd 0 vdd_logic clk reset_n vref electrode bit_logic clk_logic reset_logic_n flat feedback_dac

* first flip-flop and reset buffer of the decimator's domain
Xreset_tree reset_tree reset_logic_n vdd_logic 0 sg13g2_buf_1
Xcapture captured captured_n clk_logic bit_logic capture_reset vdd_logic 0 sg13g2_dfrbp_1

* First-order gear: with every block extracted, second-order gear stalled ('timestep too small')
* about 25 ns into a falling clk edge in most loop runs, at edges that moved with any change of
* netlist or options. A 10 pS junction shunt in place of the default 1 pS stops an earlier stall at
* fast_hot. It carries at most 36 pA a junction, against the 0.3 uA input. trtol=14 in place of the
* default 7 takes a quarter fewer Newton iterations and gives the same densities and electrode errors
* within 0.002 mV; trtol=20 stalled in two of nine loop runs.
.option maxord=1 gmin=1e-11 trtol=14
