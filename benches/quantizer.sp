Quantizer thresholds at the loop's common modes
.include ../cells/quantizer.spice

* set the search
* Each threshold gets nine clocks at each o2 common mode, the lower one first.
* The input starts at the ideal threshold and steps by 40, 20, 10 and then
* 5 mV, up after a 0 and down after a 1 from the comparator under test, so
* every 5 mV step across the threshold is a rising or a falling reading to
* 5 mV. A 5 mV staircase over plus or minus 50 mV would take 41 clocks a
* window. The search has both readings within 7 clocks, or 9 with 5 mV of
* hysteresis, so a run is 147 clocks against 178 for a 20 mV staircase, and
* a clock costs about the same, most of it at the two clock edges.
.param period=83.333n first=20n lead=3 width=9
.param tstop={first+(lead+16*width)*period}
.param gcapture=0.1m

* set the o2 common modes
* These are the lowest and highest o2 common modes at the strobes, on the rise
* of phase 1, that the modulator bench printed (o2_cm_low_mv, o2_cm_high_mv)
* at tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 125 C) in
* nominal runs of commit 83348d1, widened by about 1 mV. Any other supply and
* temperature takes the widest pair. The preamplifier's thresholds move by
* about 2 mV per mV of common mode.
.func cold() {vdd < 1.75 && temper < 0}
.func hot() {vdd > 1.85 && temper > 100}
.func typical() {abs(vdd - 1.8) < 0.01 && abs(temper - 27) < 1}
.func cm_low() {0.8917 + 0.0048*typical() + 0.0108*hot()}
.func cm_high() {0.9114 - 0.0040*typical() - 0.0062*cold()}

* feed the supply
vdd vdd 0 {vdd}
vss vss 0 0

* feed the references
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 50
rrefn refn_source refn 50
crefp refp 0 20p $ top level decoupling
crefn refn 0 20p $ top level decoupling

* drive the clock
vclk clk_source 0 pulse(0 {vdd} {first-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_source clk 100

* count the clocks
* The gates below are functions of time alone. Pulse sources set a
* breakpoint at every corner, and time functions inside a source that also
* reads node voltages are differentiated with it. Either way a run took more
* CPU time than the 20 mV staircase.
* Parameters arrive a few ulps off, so every floor has half a clock to spare.
.func clocks() {floor((time-first)/period + 0.25)}
.func window() {floor((clocks() - lead + 0.5)/width)}
.func position() {clocks() - lead - width*window()}
.func tested(k) {abs(window() - k) < 0.5 || abs(window() - k - 8) < 0.5}

* pick the comparator under test
bsel1 sel1 0 v = tested(0)
bsel2 sel2 0 v = tested(1)
bsel3 sel3 0 v = tested(2)
bsel4 sel4 0 v = tested(3)
bsel5 sel5 0 v = tested(4)
bsel6 sel6 0 v = tested(5)
bsel7 sel7 0 v = tested(6)
bsel8 sel8 0 v = tested(7)
bdecided decided 0 v = (v(sel1)*v(q1) + v(sel2)*v(q2) + v(sel3)*v(q3) + v(sel4)*v(q4)
+ + v(sel5)*v(q5) + v(sel6)*v(q6) + v(sel7)*v(q7) + v(sel8)*v(q8))/v(vdd)

* hold each decision of the window
* Each capacitor follows the decision with a 10 ns time constant while the
* clock is high in its own clock, and holds it to the end of the window.
btake0 take0 0 v = abs(position() - 0) < 0.5
btake1 take1 0 v = abs(position() - 1) < 0.5
btake2 take2 0 v = abs(position() - 2) < 0.5
btake3 take3 0 v = abs(position() - 3) < 0.5
btake4 take4 0 v = abs(position() - 4) < 0.5
btake5 take5 0 v = abs(position() - 5) < 0.5
btake6 take6 0 v = abs(position() - 6) < 0.5
btake7 take7 0 v = abs(position() - 7) < 0.5
bhold0 0 held0 i = {gcapture}*v(clk)/v(vdd)*v(take0)*(v(decided) - v(held0))
bhold1 0 held1 i = {gcapture}*v(clk)/v(vdd)*v(take1)*(v(decided) - v(held1))
bhold2 0 held2 i = {gcapture}*v(clk)/v(vdd)*v(take2)*(v(decided) - v(held2))
bhold3 0 held3 i = {gcapture}*v(clk)/v(vdd)*v(take3)*(v(decided) - v(held3))
bhold4 0 held4 i = {gcapture}*v(clk)/v(vdd)*v(take4)*(v(decided) - v(held4))
bhold5 0 held5 i = {gcapture}*v(clk)/v(vdd)*v(take5)*(v(decided) - v(held5))
bhold6 0 held6 i = {gcapture}*v(clk)/v(vdd)*v(take6)*(v(decided) - v(held6))
bhold7 0 held7 i = {gcapture}*v(clk)/v(vdd)*v(take7)*(v(decided) - v(held7))
chold0 held0 0 1p
chold1 held1 0 1p
chold2 held2 0 1p
chold3 held3 0 1p
chold4 held4 0 1p
chold5 held5 0 1p
chold6 held6 0 1p
chold7 held7 0 1p
rhold0 held0 0 1T
rhold1 held1 0 1T
rhold2 held2 0 1T
rhold3 held3 0 1T
rhold4 held4 0 1T
rhold5 held5 0 1T
rhold6 held6 0 1T
rhold7 held7 0 1T

* step the input
* The lead holds 130, 150 and 130 mV, so that the kickback clock sees the
* same inputs as at the top of a 20 mV staircase about 100 mV.
.func lead_level() {abs(clocks() - 1) < 0.5 ? 0.15 : 0.13}
.func ideal() {-0.7 + 0.2*(window() - 8*floor((window() + 0.5)/8))}
.func move(n, size, held) {(position() > n + 0.5)*size*(1 - 2*(held > 0.5))}
blevel level 0 v = clocks() < lead - 0.5 ? lead_level() : ideal()
+ + move(0, 0.040, v(held0)) + move(1, 0.020, v(held1)) + move(2, 0.010, v(held2))
+ + move(3, 0.005, v(held3)) + move(4, 0.005, v(held4)) + move(5, 0.005, v(held5))
+ + move(6, 0.005, v(held6)) + move(7, 0.005, v(held7))
.func common() {cm_low() + (cm_high() - cm_low())*(window() > 7.5)}
bo2p o2p_source 0 v = common() + v(level)/2
bo2n o2n_source 0 v = common() - v(level)/2

* model the integrator output
* Drive o2 through 1 kohm, more than the ota's output impedance, into about
* 0.5 pF of output node and feedback capacitance held in phase 1.
ro2p o2p_source o2p 1k
ro2n o2n_source o2n 1k
co2p o2p 0 0.5p
co2n o2n 0 0.5p

* place the quantizer
xq vdd vss o2p o2n refp refn clk q8 q7 q6 q5 q4 q3 q2 q1 quantizer

* load with the dac drivers
cq8 q8 0 20f
cq7 q7 0 20f
cq6 q6 0 20f
cq5 q5 0 20f
cq4 q4 0 20f
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f

.save v(vdd) v(clk) v(o2p_source) v(o2n_source) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xq.tap_p050)
* This bench keeps its 4 ns step. Its strobe is the clock source's own edge,
* so no hold latch waits through a clock corner, and with a 0.5 ns step the
* eight thresholds read the same at every corner at two and a half times the
* CPU time.
.tran 4n {tstop}

.control
run
rusage trantime
let period = 83.333e-9
let first = 20e-9
let lead = 3
let width = 9
let grid = 0.005
let beyond = 0.01
let half = v(vdd)[0]/2
let errors = vector(32)
let rising = vector(16)
let falling = vector(16)
let delays = vector(8)*0
let decisions = vector(width)
let sizes = vector(width)*0 + 0.005
let sizes[0] = 0.04
let sizes[1] = 0.02
let sizes[2] = 0.01
let offsets = vector(width)
let timed = 0
let strays = 0
let far = 1

* report the common modes applied
let common = (v(o2p_source) + v(o2n_source))/2
let low_pass = (time gt first + lead*period)*(time lt first + (lead + 8*width)*period)
let high_pass = (time gt first + (lead + 8*width)*period)
let cm_low_mv = 1000*mean(common*low_pass)/mean(low_pass)
let cm_high_mv = 1000*mean(common*high_pass)/mean(high_pass)
echo o2_cm_low_mv = $&cm_low_mv
echo o2_cm_high_mv = $&cm_high_mv

let difference = v(o2p_source) - v(o2n_source)
let cm = 0
while cm < 2
  let k = 1
  while k <= 8
    let ideal = -0.7 + 0.2*(k-1)
    let start = lead + width*(8*cm + k - 1)

    * read the window's decisions and levels
    * Levels are taken from the applied input and rounded to the 5 mV grid.
    * Decisions are read before the clock falls, where the hold capacitors
    * stop following them, because a metastable latch can resolve only at
    * the fall and a later read would take the other decision.
    let n = 0
    while n < width
      let clock = start + n
      let sample = (time ge first + (clock + 0.35)*period)*(time le first + (clock + 0.47)*period)
      let decisions[n] = vecmax((v(q$&k) gt half)*sample) gt 0
      let applied = mean(difference*sample)/mean(sample) - ideal
      let offsets[n] = grid*floor(applied/grid + 0.5)
      let n = n + 1
    end

    * check the steps against the decisions
    * Each step must go up after a 0 and down after a 1, or the held
    * decisions did not drive the input.
    let n = 1
    while n < width
      let step = offsets[n] - offsets[n-1]
      let wanted = sizes[n-1]
      if decisions[n-1] > 0.5
        let wanted = -wanted
      end
      if abs(step - wanted) > grid/10
        let strays = strays + 1
      end
      let n = n + 1
    end

    * find the first 5 mV crossing each way
    let up = -1
    let down = -1
    let n = 1
    while n < width
      let step = offsets[n] - offsets[n-1]
      let climbed = (abs(step - grid) lt grid/10)*(decisions[n-1] lt 0.5)*(decisions[n] gt 0.5)
      let dropped = (abs(step + grid) lt grid/10)*(decisions[n-1] gt 0.5)*(decisions[n] lt 0.5)
      if up < 0 and climbed > 0.5
        let up = n
      end
      if down < 0 and dropped > 0.5
        let down = n
      end
      let n = n + 1
    end

    * bound a threshold that the window did not cross
    * Without a crossing the threshold takes the farther end of the levels
    * that bound it, or 10 mV past the last level, so it never reads closer
    * to ideal than it lies.
    let ones = decisions gt 0.5
    let zeros = 1 - ones
    if vecmax(ones) < 0.5
      let bound = vecmax(offsets) + beyond
    else
      if vecmax(zeros) < 0.5
        let bound = vecmin(offsets) - beyond
      else
        let lowest_high = vecmin(offsets*ones + far*zeros)
        let highest_low = vecmax(offsets*zeros - far*ones)
        let bound = lowest_high
        if abs(highest_low) > abs(lowest_high)
          let bound = highest_low
        end
      end
    end

    * keep the readings
    if up < 0
      let threshold_up = ideal + bound
      echo note: threshold $&k of pass $&cm has no 5 mV rising crossing
    else
      let threshold_up = ideal + offsets[up] - grid/2

      * time the decision
      * The overdrive here is below 5 mV.
      if cm = 0
        let clock = start + up
        let window = (time ge first + (clock - 0.1)*period)*(time le first + (clock + 0.45)*period)
        let strobe = vecmin(time*window*(v(clk) gt half) + far*(1 - window*(v(clk) gt half)))
        let rise = vecmin(time*window*(v(q$&k) gt half) + far*(1 - window*(v(q$&k) gt half)))
        let delays[k-1] = rise - strobe
        let timed = timed + 1
      end
    end
    if down < 0
      let threshold_down = ideal + bound
      echo note: threshold $&k of pass $&cm has no 5 mV falling crossing
    else
      let threshold_down = ideal + offsets[down] + grid/2
    end
    let index = 8*cm + k - 1
    let rising[index] = threshold_up
    let falling[index] = threshold_down
    let errors[2*index] = threshold_up - ideal
    let errors[2*index+1] = threshold_down - ideal
    let up_mv = 1000*threshold_up
    let down_mv = 1000*threshold_down
    if cm = 0
      echo thr_{$&k}_low_rising_mv = $&up_mv
      echo thr_{$&k}_low_falling_mv = $&down_mv
    else
      echo thr_{$&k}_high_rising_mv = $&up_mv
      echo thr_{$&k}_high_falling_mv = $&down_mv
    end
    let k = k + 1
  end
  let cm = cm + 1
end

* sum up the thresholds
* The common mode moves every threshold outwards or inwards together, so the
* offset estimate removes each pass's mean outward shift first.
let threshold_error_lsb = vecmax(abs(errors))/0.2
let hysteresis_mv = 1000*vecmax(abs(rising - falling))
let outward = vector(32)*0 + 1
let pass = vector(32)*0
let k = 0
while k < 8
  let outward[k] = -1
  let outward[k+16] = -1
  let pass[k+16] = 1
  let pass[k+24] = 1
  let k = k + 1
end
let shift_low = mean(errors[0,15]*outward[0,15])
let shift_high = mean(errors[16,31]*outward[16,31])
let residual = errors - outward*(shift_low*(1 - pass) + shift_high*pass)
let offset_sigma_mv = 1000*sqrt(mean(residual*residual))
* Print rounding residue as zero, since readings on one grid can cancel exactly.
if hysteresis_mv < 1e-6
  let hysteresis_mv = 0
end
if offset_sigma_mv < 1e-6
  let offset_sigma_mv = 0
end
let shift_low_mv = 1000*shift_low
let shift_high_mv = 1000*shift_high

* refuse a run whose input missed the decisions
* Leaving threshold_error_lsb out fails the row.
if strays > 0
  echo error: $&strays input steps did not follow the held decisions
else
  echo threshold_error_lsb = $&threshold_error_lsb
end
echo hysteresis_mv = $&hysteresis_mv
echo outward_shift_low_mv = $&shift_low_mv
echo outward_shift_high_mv = $&shift_high_mv
echo offset_sigma_mv = $&offset_sigma_mv
if timed > 0
  let decision_delay_ns = 1e9*vecmax(delays)
  echo decision_delay_ns = $&decision_delay_ns
end

* measure kickback on the tap above vcm
let clock_start = first + (1 - 0.05)*period
let window = (time ge clock_start)*(time le clock_start + period)
let tap = v(xq.tap_p050)
let kickback_mv = 1000*(vecmax(tap*window - far*(1 - window)) - vecmin(tap*window + far*(1 - window)))
echo kickback_mv = $&kickback_mv
.endc
.end
