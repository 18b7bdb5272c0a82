Comparator offset by staircase

.param period=976.5625u half={period/2} edge=50n
.param low=-15m step=0.25m steps=121
.param ramp=10u delay={period + 20u}
* First-order gear: with the second-order default the PSP models stall at a clock edge
* ('timestep too small') in about one run of six.
.option maxord=1

.csparam period={period}
.csparam steps={steps}

* supply and clock
Vsupply vdd 0 {vdd}
Vclock clock_source 0 PULSE({vdd} 0 {half-edge/2} {edge} {edge} {half-edge} {period})
Rclock clock_source clk 1k

* reference through its filter
Vreference reference 0 1.0
Rreference reference inn 10k
Creference inn 0 100p

* staircase on the solution node
* One step per period, ramped in just after each rising edge so that it has settled long before the
* next falling edge. The ramp keeps the source continuous.
Bsolution solution 0 V = 1.0 + low + step*(floor(max(time - delay, 0)/period)
+ + min(1, (max(time - delay, 0) - period*floor(max(time - delay, 0)/period))/ramp)*(time > delay))
Rsensor solution inp 500k
Csensor solution inp 0.32u

Xcomparator vdd 0 clk inp inn d d_n comparator

* flip-flop input load
Cloadd d 0 10f
Cloaddn d_n 0 10f

.ic v(xcomparator.hold_p)=0 v(xcomparator.hold_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(d) v(solution)
let stop_time = steps*period
tran 5u $&stop_time
wrdata offset.txt d solution
.endc
.end
