Comparator gain and integration capacitance at the decision

.param delta=1m added=0
.param vref=1.0

* supplies
Vsupply vdd 0 {vdd}

* clock, two decisions, the second one measured
Vclock clock_source 0 pulse({vdd} 0 1u 50n 50n 0.95u 2u)
Rclock clock_source clk 1k
Cclock clk 0 20f ; wire from the clock generator
Vreset reset_source 0 pwl(0 0 0.5u 0 0.55u {vdd})
Rreset reset_source reset_n 1k
Creset reset_n 0 20f ; wire from the reset driver

* inputs through the sensor and the reference filter, inp delta above inn
Vreference reference 0 {vref}
Rreference reference inn 10k
Creference inn 0 100p
Vsolution solution 0 {vref + delta}
Rsensor solution inp 500k
Csensor solution inp 0.32u

* comparator and its next stage
Xcomparator vdd 0 clk inp inn d d_n comparator
Xretimer vdd 0 clk reset_n d q en en_n retimer
Cshifter_q q 0 5f ; down-shifter input gates
Cen en 0 40f ; DAC switch gates
Cen_n en_n 0 40f ; DAC switch gates

* The second run adds a known capacitance to both integration nodes, and the change of their
* slope gives the capacitance that the pair charges.
Cadded_p xcomparator.drain_p 0 {added}
Cadded_n xcomparator.drain_n 0 {added}

.ic v(xcomparator.hold_p)=0 v(xcomparator.hold_n)={vdd} v(inp)={vref + delta}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xcomparator.drain_p) v(xcomparator.drain_n) v(inp) v(inn)

* Resolve the integration, about 10 ns long, in steps of at most 0.2 ns.
tran 10p 3.08u 0 0.2n
let drain_p = v(xcomparator.drain_p)
let drain_n = v(xcomparator.drain_n)
wrdata decision.txt clk drain_p drain_n inp inn
meas tran vref_v avg v(inn) from=0.5u to=3u
alterparam added=2f
reset
tran 10p 3.08u 0 0.2n
let drain_p = v(xcomparator.drain_p)
let drain_n = v(xcomparator.drain_n)
wrdata decision_loaded.txt clk drain_p drain_n inp inn
.endc
.end
