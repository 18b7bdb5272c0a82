level_down bench

.param period=976.5625u half={period/2}
.param tstop={16.75*period}
.csparam vsup={vdd}
.csparam vlogic={vdd_logic}
.csparam period={period}
.csparam tstop={tstop}

* supplies
vsupply vdd 0 {vdd}
vlogic vl 0 {vdd_logic}

* clock, 1024 Hz, first rise at half a period
vclk clk_src 0 pulse(0 {vdd} {half} 50n 50n {half-50n} {period})
rclk clk_src clk 1k
cclk clk 0 20f    ; wire from the clock generator

* retimed bit, moving 5 ns after each clk rise
vbit bit_src 0 pwl(0 0 488.2862u 0 488.3363u {vdd} 1464.8487u {vdd}
+ 1464.8987u 0 3417.9738u 0 3418.0238u {vdd} 6347.6613u {vdd}
+ 6347.7112u 0 7324.2238u 0 7324.2737u {vdd} 8300.7863u {vdd}
+ 8300.8363u 0 11230.4738u 0 11230.5238u {vdd} 13183.5988u {vdd}
+ 13183.6488u 0 14160.1613u 0 14160.2113u {vdd} 15136.7238u {vdd}
+ 15136.7738u 0)
rbit bit_src bit 1k
cbit bit 0 20f    ; wire from the retimer

* flip-flop reset on the 1.2 V domain, released after 10 us
vreset rstb 0 pwl(0 0 10u 0 10.05u {vdd_logic})

* device under test and the decimator's first flip-flop
xdown vl 0 bit clk bit_logic clk_logic level_down
xff qf qf_n clk_logic bit_logic rstb vl 0 sg13g2_dfrbp_1

* Tight truncation control: with the default trtol the solver stalls at source breakpoints here.
.option method=gear reltol=1e-4 trtol=1

.control
save v(clk) v(bit) v(bit_logic) v(clk_logic) v(qf)
tran 10n $&tstop 0 5u

let cycles = 16
let half = period / 2
let vhalf = vsup / 2
let lhalf = vlogic / 2
let llow = 0.1 * vlogic
let lhigh = 0.9 * vlogic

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
let clk_edge = ((x0 lt vhalf) * (x1 ge vhalf)) + ((x0 ge vhalf) * (x1 lt vhalf))
let clk_edge_t = t0 + (vhalf - x0) * (t1 - t0) / ((x1 - x0) * clk_edge + 1 - clk_edge)

let x = v(bit)
let x0 = x[0,$&prev]
let x1 = x[1,$&last]
let bit_edge = ((x0 lt vhalf) * (x1 ge vhalf)) + ((x0 ge vhalf) * (x1 lt vhalf))
let bit_edge_t = t0 + (vhalf - x0) * (t1 - t0) / ((x1 - x0) * bit_edge + 1 - bit_edge)

let x = v(clk_logic)
let x0 = x[0,$&prev]
let x1 = x[1,$&last]
let clk_logic_edge = ((x0 lt lhalf) * (x1 ge lhalf)) + ((x0 ge lhalf) * (x1 lt lhalf))
let clk_logic_edge_t = t0 + (lhalf - x0) * (t1 - t0) / ((x1 - x0) * clk_logic_edge + 1 - clk_logic_edge)
let clk_logic_low = ((x0 lt llow) * (x1 ge llow)) + ((x0 ge llow) * (x1 lt llow))
let clk_logic_low_t = t0 + (llow - x0) * (t1 - t0) / ((x1 - x0) * clk_logic_low + 1 - clk_logic_low)
let clk_logic_high = ((x0 lt lhigh) * (x1 ge lhigh)) + ((x0 ge lhigh) * (x1 lt lhigh))
let clk_logic_high_t = t0 + (lhigh - x0) * (t1 - t0) / ((x1 - x0) * clk_logic_high + 1 - clk_logic_high)

let x = v(bit_logic)
let x0 = x[0,$&prev]
let x1 = x[1,$&last]
let bit_logic_edge = ((x0 lt lhalf) * (x1 ge lhalf)) + ((x0 ge lhalf) * (x1 lt lhalf))
let bit_logic_edge_t = t0 + (lhalf - x0) * (t1 - t0) / ((x1 - x0) * bit_logic_edge + 1 - bit_logic_edge)
let bit_logic_low = ((x0 lt llow) * (x1 ge llow)) + ((x0 ge llow) * (x1 lt llow))
let bit_logic_low_t = t0 + (llow - x0) * (t1 - t0) / ((x1 - x0) * bit_logic_low + 1 - bit_logic_low)
let bit_logic_high = ((x0 lt lhigh) * (x1 ge lhigh)) + ((x0 ge lhigh) * (x1 lt lhigh))
let bit_logic_high_t = t0 + (lhigh - x0) * (t1 - t0) / ((x1 - x0) * bit_logic_high + 1 - bit_logic_high)

let shifter_errors = 0
let bit_delay_ns = -1e9
let clk_delay_ns = -1e9
let edge_ns = 0

let k = 0
while k < cycles
  let t_rise = half + k * period
  let t_fall = t_rise + half
  let t_next = t_rise + period

  * capture at the clk_logic rise (clk fall): the bit during the clk-high half against qf after it
  let bit_now = vecmin((v(bit) gt vhalf) * (time ge t_rise + 100u) * (time le t_fall) + (time lt t_rise + 100u) + (time gt t_fall))
  let captured = vecmin((v(qf) gt lhalf) * (time ge t_fall + 100u) * (time le t_next) + (time lt t_fall + 100u) + (time gt t_next))
  if bit_now ne captured
    let shifter_errors = shifter_errors + 1
  end

  * clk path, both edges of this cycle
  let slots = 2
  let slot = 0
  while slot < slots
    let t_from = t_rise - 1u + slot * half
    let window = (t1 ge t_from) * (t1 lt t_from + 5u)
    let found = (mean(clk_edge * window) + mean(clk_logic_edge * window)) * steps
    if abs(found - 2) < 0.5
      let delay_ns = (mean(clk_logic_edge_t * clk_logic_edge * window) - mean(clk_edge_t * clk_edge * window)) * steps * 1e9
      let slope_ns = abs(mean(clk_logic_high_t * clk_logic_high * window) - mean(clk_logic_low_t * clk_logic_low * window)) * steps * 1e9
    else
      let delay_ns = 1e9
      let slope_ns = 1e9
    end
    if delay_ns > clk_delay_ns
      let clk_delay_ns = delay_ns
    end
    if slope_ns > edge_ns
      let edge_ns = slope_ns
    end
    let slot = slot + 1
  end

  * bit path where the bit moves
  let window = (t1 ge t_rise - 1u) * (t1 lt t_rise + 5u)
  let moved = mean(bit_edge * window) * steps
  if moved > 0.5
    let found = moved + mean(bit_logic_edge * window) * steps
    if abs(found - 2) < 0.5
      let delay_ns = (mean(bit_logic_edge_t * bit_logic_edge * window) - mean(bit_edge_t * bit_edge * window)) * steps * 1e9
      let slope_ns = abs(mean(bit_logic_high_t * bit_logic_high * window) - mean(bit_logic_low_t * bit_logic_low * window)) * steps * 1e9
    else
      let delay_ns = 1e9
      let slope_ns = 1e9
    end
    if delay_ns > bit_delay_ns
      let bit_delay_ns = delay_ns
    end
    if slope_ns > edge_ns
      let edge_ns = slope_ns
    end
  end
  let k = k + 1
end

print shifter_errors bit_delay_ns clk_delay_ns edge_ns
.endc

.end
