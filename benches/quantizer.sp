Quantizer thresholds at the loop's common modes
.include ../cells/quantizer.spice

* set the sweep
* Each window climbs six levels through one ideal threshold and falls back
* over them, so every threshold is read rising and falling. The first pass
* holds o2 at the lower common mode and the second at the upper one.
.param period=83.333n first=20n lead=2 levels=6
.param width={2*levels-1}
.param tstop={first+(lead+16*width)*period}

* set the o2 common modes
* These are the lowest and highest o2 common modes at the strobes, on the rise
* of phase 1, that the modulator bench printed (o2_cm_low_mv, o2_cm_high_mv)
* at tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 125 C) in
* nominal runs of commit fa1fddc, widened by about 1 mV. Any other supply and
* temperature takes the widest pair. The preamplifier's thresholds move by
* about 2 mV per mV of common mode.
.func cold() {vdd < 1.75 && temper < 0}
.func hot() {vdd > 1.85 && temper > 100}
.func typical() {abs(vdd - 1.8) < 0.01 && abs(temper - 27) < 1}
.func cm_low() {0.8973 + 0.0019*typical() + 0.0066*hot()}
.func cm_high() {0.9124 - 0.0039*typical() - 0.0067*cold()}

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

* step the input
* Each level holds one clock and changes a quarter period before the strobe,
* in phase 2 as the integrator output does. The outer levels sit at 50 mV,
* the row's limit, so a threshold inside them passes and one outside fails.
.func clock_index() {max(0, floor((time-first+period/4)/period))}
.func pass() {floor((clock_index()-lead)/(8*width))}
.func window() {floor((clock_index()-lead-8*width*pass())/width)}
.func position() {clock_index() - lead - 8*width*pass() - width*window()}
.func offset() {pwl(position(),
+ 0,-0.050, 1,-0.030, 2,-0.010, 3,0.010, 4,0.030, 5,0.050,
+ 6,0.030, 7,0.010, 8,-0.010, 9,-0.030, 10,-0.050)}
.func level() {clock_index() < lead ? -0.9 : -0.7 + 0.2*window() + offset()}
.func common() {cm_low() + (cm_high() - cm_low())*(pass() > 0.5)}
bo2p o2p_source 0 v = common() + level()/2
bo2n o2n_source 0 v = common() - level()/2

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
let period = 83.333e-9
let first = 20e-9
let lead = 2
let levels = 6
let width = 2*levels - 1
* Compose misreads negative values, so shift the table by the window edge.
compose edge_mv values 0 20 40 60 80 100
let offsets = (edge_mv - 50)/1000
let beyond = 0.01
let half = v(vdd)[0]/2
let errors = vector(32)
let rising = vector(16)
let falling = vector(16)
let delays = vector(8)*0
let timed = 0
let far = 1

* report the common modes applied
let common = (v(o2p_source) + v(o2n_source))/2
let low_pass = (time gt first + lead*period)*(time lt first + (lead + 8*width)*period)
let high_pass = (time gt first + (lead + 8*width)*period)
let cm_low_mv = 1000*mean(common*low_pass)/mean(low_pass)
let cm_high_mv = 1000*mean(common*high_pass)/mean(high_pass)
echo o2_cm_low_mv = $&cm_low_mv
echo o2_cm_high_mv = $&cm_high_mv

let cm = 0
while cm < 2
  let k = 1
  while k <= 8
    let ideal = -0.7 + 0.2*(k-1)
    let start = lead + 8*width*cm + width*(k-1)

    * read the climb
    * A threshold outside its window reads 10 mV past the window edge. That
    * figure only says that the threshold is more than 50 mV off.
    let n = 0
    let up = -1
    while n < levels
      let clock = start + n
      let sample = (time ge first + (clock + 0.4)*period)*(time le first + (clock + 0.55)*period)
      if vecmax((v(q$&k) gt half)*sample) > 0
        let up = n
        break
      end
      let n = n + 1
    end
    if up < 0
      let threshold_up = ideal + offsets[levels-1] + beyond
    else
      if up = 0
        let threshold_up = ideal + offsets[0] - beyond
      else
        let threshold_up = ideal + (offsets[up-1] + offsets[up])/2

        * time the decision
        if cm = 0
          let clock = start + up
          let window = (time ge first + (clock - 0.1)*period)*(time le first + (clock + 0.45)*period)
          let strobe = vecmin(time*window*(v(clk) gt half) + far*(1 - window*(v(clk) gt half)))
          let rise = vecmin(time*window*(v(q$&k) gt half) + far*(1 - window*(v(q$&k) gt half)))
          let delays[k-1] = rise - strobe
          let timed = timed + 1
        end
      end
    end

    * read the fall
    * The fall's clock n, counted from zero, holds level index levels-2-n.
    let n = 0
    let down = -1
    while n < levels - 1
      let clock = start + levels + n
      let sample = (time ge first + (clock + 0.4)*period)*(time le first + (clock + 0.55)*period)
      if vecmax((v(q$&k) gt half)*sample) = 0
        let down = levels - 2 - n
        break
      end
      let n = n + 1
    end
    if up < 0
      let threshold_down = ideal + offsets[levels-1] + beyond
    else
      if down < 0
        let threshold_down = ideal + offsets[0] - beyond
      else
        let threshold_down = ideal + (offsets[down] + offsets[down+1])/2
      end
    end

    * keep both readings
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
* Print rounding residue as zero, since levels 20 mV apart can cancel exactly.
if offset_sigma_mv < 1e-6
  let offset_sigma_mv = 0
end
let shift_low_mv = 1000*shift_low
let shift_high_mv = 1000*shift_high
echo threshold_error_lsb = $&threshold_error_lsb
echo hysteresis_mv = $&hysteresis_mv
echo outward_shift_low_mv = $&shift_low_mv
echo outward_shift_high_mv = $&shift_high_mv
echo offset_sigma_mv = $&offset_sigma_mv
if timed > 0
  let decision_delay_ns = 1e9*vecmax(delays)
  echo decision_delay_ns = $&decision_delay_ns
end

* measure kickback on the tap above vcm
let clock_start = first + (lead + 4*width + levels - 1 - 0.05)*period
let window = (time ge clock_start)*(time le clock_start + period)
let tap = v(xq.tap_p050)
let kickback_mv = 1000*(vecmax(tap*window - far*(1 - window)) - vecmin(tap*window + far*(1 - window)))
echo kickback_mv = $&kickback_mv
.endc
.end
