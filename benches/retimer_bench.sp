retimer bench

.param period=976.5625u half={period/2}
.param tstop={24.5*period}
.csparam vsup={vdd}
.csparam period={period}
.csparam tstop={tstop}

* supplies
vsupply vdd_source 0 {vdd}
vsense vdd_source vdd 0
vlogic vl 0 {vdd_logic}

* clock, 1024 Hz, first rise at half a period
vclk clk_src 0 pulse(0 {vdd} {half} 50n 50n {half-50n} {period})
rclk clk_src clk 1k
cclk clk 0 20f    ; wire from the clock generator

* comparator output, moving 1 us after each clk fall
vd d_src 0 pwl(0 {vdd} 3907.25u {vdd} 3907.3u 0 6836.9375u 0 6836.9875u {vdd}
+ 7813.5u {vdd} 7813.55u 0 8790.0625u 0 8790.1125u {vdd} 11719.75u {vdd} 11719.8u 0
+ 13672.875u 0 13672.925u {vdd} 16602.5625u {vdd} 16602.6125u 0 17579.125u 0 17579.175u {vdd}
+ 19532.25u {vdd} 19532.3u 0 21485.375u 0 21485.425u {vdd} 22461.9375u {vdd} 22461.9875u 0)
rd d_src d 1k
cd d 0 20f    ; wire from the comparator latch

* reset: low for the first two rising edges, then again over edges 15 and 16 from a clk-low time
* with q high
vreset reset_src 0 pwl(0 0 {2.2*period} 0 {2.2*period+50n} {vdd} {15.2*period} {vdd}
+ {15.2*period+50n} 0 {17.2*period} 0 {17.2*period+50n} {vdd})
rreset reset_src reset_n 1k
creset reset_n 0 20f    ; wire from the reset driver

* device under test and its loads
xret vdd 0 clk reset_n d q en en_n retimer
xdown vl 0 q clk bit_logic clk_logic level_down
cen en 0 40f
cen_n en_n 0 40f

* Tight truncation control: with the default trtol the solver stalls at source breakpoints here.
.option method=gear reltol=1e-4 trtol=1

.control
save v(clk) v(d) v(q) v(en) v(xret.clk_delayed) i(vsense)
tran 10n $&tstop 0 5u

* reset flag at each rising edge
compose in_reset values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0
let cycles = length(in_reset)
let half = period / 2
let vhalf = vsup / 2
let vlow = 0.1 * vsup
let vsettle = 0.9 * vsup

* crossing flags and interpolated crossing times between samples
let points = length(time)
let last = points - 1
let prev = points - 2
let steps = points - 1
let t0 = time[0,$&prev]
let t1 = time[1,$&last]

let x = v(clk)
let x0 = x[0,$&prev]
let x1 = x[1,$&last]
let clk_up = (x0 lt vhalf) * (x1 ge vhalf)
let clk_up_t = t0 + (vhalf - x0) * (t1 - t0) / ((x1 - x0) * clk_up + 1 - clk_up)

let x = v(q)
let x0 = x[0,$&prev]
let x1 = x[1,$&last]
let q_cross = ((x0 lt vhalf) * (x1 ge vhalf)) + ((x0 ge vhalf) * (x1 lt vhalf))
let q_cross_t = t0 + (vhalf - x0) * (t1 - t0) / ((x1 - x0) * q_cross + 1 - q_cross)
let q_settle_up = (x0 lt vsettle) * (x1 ge vsettle)
let q_settle_up_t = t0 + (vsettle - x0) * (t1 - t0) / ((x1 - x0) * q_settle_up + 1 - q_settle_up)
let q_settle_down = (x0 gt vlow) * (x1 le vlow)
let q_settle_down_t = t0 + (vlow - x0) * (t1 - t0) / ((x1 - x0) * q_settle_down + 1 - q_settle_down)

let x = v(xret.clk_delayed)
let x0 = x[0,$&prev]
let x1 = x[1,$&last]
let delayed_up = (x0 lt vhalf) * (x1 ge vhalf)
let delayed_up_t = t0 + (vhalf - x0) * (t1 - t0) / ((x1 - x0) * delayed_up + 1 - delayed_up)

let x = v(en)
let x0 = x[0,$&prev]
let x1 = x[1,$&last]
let en_up = (x0 lt vhalf) * (x1 ge vhalf)
let en_up_t = t0 + (vhalf - x0) * (t1 - t0) / ((x1 - x0) * en_up + 1 - en_up)
let en_down = (x0 ge vhalf) * (x1 lt vhalf)
let en_down_t = t0 + (vhalf - x0) * (t1 - t0) / ((x1 - x0) * en_down + 1 - en_down)
let runt_up = (x0 lt vlow) * (x1 ge vlow)
let runt_down = (x0 ge vlow) * (x1 lt vlow)

let capture_errors = 0
let en_glitches = 0
let clk_to_q_ns = -1e9
let gate_margin_ns = 1e9
let q_last = 0

let k = 0
while k < cycles
  let t_rise = half + k * period
  let t_fall = t_rise + half
  let t_next = t_rise + period
  let window = (t1 ge t_rise - 1u) * (t1 lt t_fall)

  * capture: d over the 100 us before the edge against q late in the clk-high half
  let d_bit = vecmin((v(d) gt vhalf) * (time ge t_rise - 100u) * (time le t_rise) + (time lt t_rise - 100u) + (time gt t_rise))
  let q_bit = vecmin((v(q) gt vhalf) * (time ge t_rise + 100u) * (time le t_fall - 10u) + (time lt t_rise + 100u) + (time gt t_fall - 10u))
  if in_reset[k] eq 0
    if d_bit ne q_bit
      let capture_errors = capture_errors + 1
    end
  end

  * clock to q and gate margin where q moves
  if (q_bit ne q_last) and (in_reset[k] eq 0)
    let found = mean(clk_up * window) * steps + mean(q_cross * window) * steps
    if abs(found - 2) < 0.5
      let delay_ns = (mean(q_cross_t * q_cross * window) - mean(clk_up_t * clk_up * window)) * steps * 1e9
      if delay_ns > clk_to_q_ns
        let clk_to_q_ns = delay_ns
      end
    else
      let clk_to_q_ns = 1e9
    end
    if q_bit
      let found = mean(q_settle_up * window) * steps + mean(en_up * window) * steps
      let margin_ns = (mean(en_up_t * en_up * window) - mean(q_settle_up_t * q_settle_up * window)) * steps * 1e9
    else
      let found = mean(q_settle_down * window) * steps + mean(delayed_up * window) * steps
      let margin_ns = (mean(delayed_up_t * delayed_up * window) - mean(q_settle_down_t * q_settle_down * window)) * steps * 1e9
    end
    if abs(found - 2) > 0.5
      let margin_ns = -1e9
    end
    if margin_ns < gate_margin_ns
      let gate_margin_ns = margin_ns
    end
  end
  let q_last = q_bit

  * enable: with q high, one rise in the clk-high half and one fall within 1 us of clk falling, at
  * vdd/2 and at the 10% runt level; with q low, no crossing at all
  let whole = (t1 ge t_rise) * (t1 lt t_next)
  let high_half = (t1 ge t_rise) * (t1 lt t_fall)
  let fall_slot = (t1 ge t_fall) * (t1 lt t_fall + 1u)
  let stray = abs(mean(en_up * whole) * steps - q_bit) + abs(mean(en_down * whole) * steps - q_bit)
  let stray = stray + abs(mean(runt_up * whole) * steps - q_bit) + abs(mean(runt_down * whole) * steps - q_bit)
  let stray = stray + q_bit * (abs(mean(en_up * high_half) * steps - 1) + abs(mean(en_down * fall_slot) * steps - 1))
  let en_glitches = en_glitches + floor(stray + 0.5)
  let k = k + 1
end

* before the first rising edge
let early = (t1 lt half)
let en_glitches = en_glitches + floor(mean((runt_up + runt_down) * early) * steps + 0.5)

* clear: q and en stay low while reset_n is low, from 200 ns after it falls
let clear_errors = 0
compose assert_times values 0 0
let assert_times[1] = 15.2 * period
compose release_times values 0 0
let release_times[0] = 2.2 * period
let release_times[1] = 17.2 * period
let r = 0
while r < 2
  let held = (time ge assert_times[r] + 200n) * (time le release_times[r])
  if vecmax(v(q) * held) > vhalf
    let clear_errors = clear_errors + 1
  end
  if vecmax(v(en) * held) > vhalf
    let clear_errors = clear_errors + 1
  end
  let r = r + 1
end

* supply current over ten periods of normal operation
let t_from = half + 3 * period
let t_to = t_from + 10 * period
meas tran idd_amps avg i(vsense) from=$&t_from to=$&t_to
let idd_na = idd_amps * 1e9

print capture_errors en_glitches clear_errors clk_to_q_ns gate_margin_ns idd_na
.endc

.end
