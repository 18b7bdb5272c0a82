Whole loop beyond its range, 32 cycles from lock
* Iin beyond full scale (1.2 uA at tt) holds every bit at one, and Iin below zero (-0.2 uA) every
* bit at zero. The loop starts at lock (.ic), 8 cycles settle it as in the loop bench, and the 32
* that follow are counted. The current into Vsolution is the current that the IP delivers into the
* electrode, less what its own wire capacitance to ground takes, since Rct, Cdl and Iin all return
* to the solution node.
.param iin=1.2u
.param vref=1.0
.include benches/loop_surroundings.inc

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* clock, reset, reference and solution as in the loop bench
Vclk clk_source 0 pulse(0 {vdd} 122.0703125u 100n 100n 488.18u 976.5625u)
Vreset reset_source 0 pwl(0 0 300u 0 300.1u {vdd})
Vref vref_source 0 {vref}
Vsolution solution 0 {vref}

* The capture flip-flop is held out of reset from the start: a reset edge on it made ngspice stall.
Rcapture_reset vdd_logic capture_reset 1k

.ic v(electrode)={vref}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.q) v(captured) v(electrode) v(solution) i(vsolution)
* 8 settling cycles and 32 counted ones end at 39.0625 ms; the record runs 1 ms past the last edge.
tran 1u 40.1m 0 5u
let q = v(xdut.q)
let delivered = i(vsolution)
* the input and the cell's values as columns, so that the figures take them from this run
let input = 0*delivered + @iin[dc]
let rct = 0*delivered + @rct[resistance]
let cdl = 0*delivered + @cdl[capacitance]
wrdata out_of_range.txt clk q captured electrode solution delivered input rct cdl
.endc
.end
