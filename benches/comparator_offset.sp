Comparator offset by threshold search

.param period=976.5625u half={period/2} edge=50n
.param fall=20u
.csparam period={period}
.csparam half={half}
.csparam fall={fall}
.csparam vsup={vdd}

* First-order gear: with the second-order default the PSP models stall at a clock edge
* ('timestep too small') in about one run of six. Keep the default trtol, because trtol=20 saved a
* third of the time but stalled one sample of 30 at the first clock edge.
.option maxord=1

* supplies
Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* clock, high through the operating point, two falling edges a trial
Vclock clock_source 0 pulse({vdd} 0 {fall} {edge} {edge} {half-edge} {period})
Rclock clock_source clk 1k
Cclock clk 0 20f ; wire from the clock generator

* retimer reset, released long before the decision
Vreset reset_source 0 pwl(0 0 2u 0 2.05u {vdd})
Rreset reset_source reset_n 1k
Creset reset_n 0 20f ; wire from the reset driver

* reference through its filter
Vreference reference 0 1.0
Rreference reference inn 10k
Creference inn 0 100p

* solution node, set by the search
* Each run decides twice and only the second decision is a trial. The first decision of a run comes
* from a cold comparator, whose tail and switch nodes have not yet been through a decision and a
* reset, and its threshold lies up to 1 mV away from that of continuous clocking. That first
* decision is taken 32 mV below the level under test, so the trial also follows a one, as in a
* rising staircase.
Vsolution solution warm 1.0
Vwarm warm 0 pwl(0 -32m {fall + half + 20u} -32m {fall + half + 30u} 0)
Rsensor solution inp 500k
Csensor solution inp 0.32u

* comparator and its next stage
Xcomparator vdd 0 clk inp inn d d_n comparator
Xretimer vdd 0 clk reset_n d q en en_n retimer
Xshifter vdd_logic 0 q clk reset_n bit_logic clk_logic reset_logic_n level_down
Xreset_tree reset_tree reset_logic_n vdd_logic 0 sg13g2_buf_1
Cw_d d 0 5f ; est. wire load
Cw_dn d_n 0 5f ; est. wire load
Cen en 0 40f ; DAC switch gates
Cen_n en_n 0 40f ; DAC switch gates

* latch state at the operating point
.ic v(xcomparator.hold_p)=0 v(xcomparator.hold_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(d) v(d_n)

* record plot
* Each trial makes a plot of its own and drops it once d and d_n are read.
setplot new
set search = $curplot
let trials = 7
let level = vector(trials)
let d = vector(trials)
let d_n = vector(trials)
let low = -16m
let high = 16m
let stop_time = fall + period + half - 1u
let threshold = vsup / 2

* bisect between the ends
* The ends themselves are never tried. A threshold outside them leaves one decision throughout the
* record, so the measure fails instead of clipping at an end. Only the source is altered between
* trials, so the sample's mismatch stays as drawn.
let k = 0
while k < trials
  let level[k] = (low + high) / 2
  let next_level = level[k]
  alter vsolution dc = 1.0 + next_level
  tran 1u $&stop_time
  set run = $curplot
  setplot $search
  let time_run = {$run}.time
  let d_run = {$run}.v(d)
  let d_n_run = {$run}.v(d_n)
  destroy $run
  let last = length(d_run) - 1
  let d[k] = d_run[last]
  let d_n[k] = d_n_run[last]

  * check that the trial ran to its end
  * An aborted run leaves d as the operating point set it, which would read as a decision.
  let reached = time_run[last]
  if reached < stop_time - 1u
    echo error: trial $&k stopped at $&reached s
    quit 1
  end

  if d[k] > threshold
    let low = level[k]
  else
    let high = level[k]
  end
  let k = k + 1
end

* write the tried levels and decisions
let trial = vector(trials)
setscale trial
wrdata offset.txt level d d_n
.endc
.end
