Comparator offset by threshold search

.param period=976.5625u half={period/2} edge=50n
.param fall=20u
.param vref=1.0
.csparam period={period}
.csparam half={half}
.csparam fall={fall}
.csparam vsup={vdd}

* First-order gear: with the second-order default the PSP models stall at a clock edge
* ('timestep too small') in about one run of six. trtol=12 takes a sixth less time than the default
* and gives the same offset at all 90 samples; trtol=20 stalled one sample of 30 at its first edge.
.option maxord=1 trtol=12

* supplies
Vsupply vdd 0 {vdd}

* clock, high through the operating point, two falling edges a trial
Vclock clock_source 0 pulse({vdd} 0 {fall} {edge} {edge} {half-edge} {period})
Rclock clock_source clk 1k
Cclock clk 0 20f ; wire from the clock generator

* retimer reset, released long before the decision
Vreset reset_source 0 pwl(0 0 2u 0 2.05u {vdd})
Rreset reset_source reset_n 1k
Creset reset_n 0 20f ; wire from the reset driver

* reference through its filter
Vreference reference 0 {vref}
Rreference reference inn 10k
Creference inn 0 100p

* solution node, set by the search
* Each run decides twice and only the second decision is a trial. The first decision of a run comes
* from a cold comparator, whose tail and switch nodes have not yet been through a decision and a
* reset, and its threshold lies up to 1 mV away from that of continuous clocking. That first
* decision is taken 32 mV below the level under test, so the trial also follows a one, as in a
* rising staircase.
Vsolution solution level {vref}
Vlevel level warm 0
Vwarm warm 0 pwl(0 -32m {fall + half + 20u} -32m {fall + half + 30u} 0)
Rsensor solution inp 500k
Csensor solution inp 0.32u

* comparator and its next stage
* The retimer loads d and d_n and acts on the clk edges as in the loop. The down-shifter behind it
* is drawn as its input gates only: it is isolated from the comparator by the retimer's latch, and
* without its 14 devices and the reset buffer each trial runs about a quarter faster. The offsets of
* all 90 samples (30 at each corner) came out the same with and without it.
Xcomparator vdd 0 clk inp inn d d_n comparator
Xretimer vdd 0 clk reset_n d q en en_n retimer
Cshifter_q q 0 5f ; down-shifter input gates, about 1.1 um2 of thick gate oxide
Cshifter_clk clk 0 5f ; down-shifter clock input gates, as on q
Cw_d d 0 5f ; est. wire load
Cw_dn d_n 0 5f ; est. wire load
Cen en 0 40f ; DAC switch gates
Cen_n en_n 0 40f ; DAC switch gates

* latch state at the operating point
.ic v(xcomparator.hold_p)=0 v(xcomparator.hold_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(d) v(d_n) v(inn)

* record plot
* Each trial makes a plot of its own and drops it once d and d_n are read.
setplot new
set search = $curplot
let most_trials = 10
let level = vector(most_trials)
let d = vector(most_trials)
let d_n = vector(most_trials)
let reference = vector(most_trials)
let low = -16m
let high = 16m
let low_tried = 0
let high_tried = 0
let resolution = 0.5m
let step = 2m
let stop_time = fall + period + half - 1u
let threshold = vsup / 2

* search between the ends
* The ends themselves are never tried. A threshold outside them leaves one decision throughout the
* record, so the measure fails instead of clipping at an end. The first trial is at zero. While the
* bracket is wider than two steps, the next trial lies one 2 mV step out from its tried end, so a
* threshold within 2 mV of zero (about one sigma) is bracketed to 2 mV in two trials; after that
* the bracket is halved. Every level stays on the 0.5 mV grid of a bisection between the ends, so
* the result is the bisection's: 4 trials within 2 mV of zero, one more for each further 2 mV, and
* 10 at most, against 6 for plain bisection and about 4.3 on average for a sigma of 1.8 mV. A 10 us
* maximum step between the clock edges, where the input is still, cuts the run time by about a
* tenth. The 0.5 mV bracket reads each offset within 0.25 mV, which adds 0.14 mV rms in
* quadrature to a sigma of 1.65 mV (0.4%); a 0.25 mV bracket took a fifth more trials.
let k = 0
let next_level = 0
while high - low > resolution * 1.001
  if k >= most_trials
    echo error: no bracket of the threshold after $&k trials
    quit 1
  end
  let level[k] = next_level
  alter vlevel dc = next_level
  tran 1u $&stop_time 0 10u
  set run = $curplot
  setplot $search
  let time_run = {$run}.time
  let d_run = {$run}.v(d)
  let d_n_run = {$run}.v(d_n)
  let reference_run = {$run}.v(inn)
  destroy $run
  let last = length(d_run) - 1
  let d[k] = d_run[last]
  let d_n[k] = d_n_run[last]
  let reference[k] = reference_run[last]

  * check that the trial ran to its end
  * An aborted run leaves d as the operating point set it, which would read as a decision.
  let reached = time_run[last]
  if reached < stop_time - 1u
    echo error: trial $&k stopped at $&reached s
    quit 1
  end

  if d[k] > threshold
    let low = level[k]
    let low_tried = 1
  else
    let high = level[k]
    let high_tried = 1
  end
  let k = k + 1

  * next level
  if high - low > 2 * step * 1.001
    if low_tried
      let next_level = low + step
    else
      let next_level = high - step
    end
  else
    let next_level = (low + high) / 2
  end
end

* write the tried levels and decisions
let trials = k
let vref_v = reference[trials - 1]
print vref_v
let trial = vector(trials)
let level_tried = level[0,trials - 1]
let d_tried = d[0,trials - 1]
let d_n_tried = d_n[0,trials - 1]
let level = level_tried
let d = d_tried
let d_n = d_n_tried
setscale trial
wrdata offset.txt level d d_n
.endc
.end
