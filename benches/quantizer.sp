Quantizer thresholds
.include ../cells/quantizer.spice

* set the sweep
* Levels sit 4 mV apart within 16 mV of each ideal threshold and coarser out
* to the window edge at 60 mV, so 17 clocks a window cover the offset spread.
* A level at 50 mV, the row's limit, keeps a pass from reading as a fail.
.param period=83.333n first=20n lead=2 span=17
.param tstop={first+(lead+8*span)*period}

* offset the o2 common mode
* A nonzero o2_cm_offset moves o2 off the ladder midpoint, as switch charge
* on vcm does in the loop. The thresholds should not follow it.
.param o2_cm_offset=0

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
* in phase 2 as the integrator output does.
.func clock_index() {max(0, floor((time-first+period/4)/period))}
.func window() {floor((clock_index()-lead)/span)}
.func position() {clock_index() - lead - span*window()}
.func level() {clock_index() < lead ? -0.9 : -0.7 + 0.2*window() + pwl(position(),
+ 0,-0.060, 1,-0.050, 2,-0.036, 3,-0.024, 4,-0.016, 5,-0.012, 6,-0.008, 7,-0.004, 8,0,
+ 9,0.004, 10,0.008, 11,0.012, 12,0.016, 13,0.024, 14,0.036, 15,0.050, 16,0.060)}
bo2p o2p_source 0 v = 0.9 + {o2_cm_offset} + level()/2
bo2n o2n_source 0 v = 0.9 + {o2_cm_offset} - level()/2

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

.save v(vdd) v(clk) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xq.tap_p050)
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
let span = 17
* Compose misreads negative values, so shift the table by the window edge.
compose edge_mv values 0 10 24 36 44 48 52 56 60 64 68 72 76 84 96 110 120
let offsets = (edge_mv - 60)/1000
let half = v(vdd)[0]/2
let errors = vector(8)
let delays = vector(8)*0
let timed = 0
let far = 1

let k = 1
while k <= 8
  * find the first high clock
  let ideal = -0.7 + 0.2*(k-1)
  let start = lead + span*(k-1)
  let n = start
  let found = -1
  while n < start + span
    let sample = (time ge first + (n + 0.4)*period)*(time le first + (n + 0.55)*period)
    let high = vecmax((v(q$&k) gt half)*sample)
    if high > 0
      let found = n
      break
    end
    let n = n + 1
  end

  * place the threshold between levels
  * A threshold outside its window reads as the window edge, a lower bound
  * on its error.
  if found < 0
    let threshold = ideal + offsets[span-1]
  else
    if found = start
      let threshold = ideal + offsets[0]
    else
      let position = found - start
      let threshold = ideal + (offsets[position-1] + offsets[position])/2

      * time the decision
      let window = (time ge first + (found - 0.1)*period)*(time le first + (found + 0.45)*period)
      let strobe = vecmin(time*window*(v(clk) gt half) + far*(1 - window*(v(clk) gt half)))
      let rise = vecmin(time*window*(v(q$&k) gt half) + far*(1 - window*(v(q$&k) gt half)))
      let delays[k-1] = rise - strobe
      let timed = timed + 1
    end
  end
  let errors[k-1] = threshold - ideal
  let threshold_mv = 1000*threshold
  echo thr_{$&k}_mv = $&threshold_mv
  let k = k + 1
end

* sum up the thresholds
let threshold_error_lsb = vecmax(abs(errors))/0.2
let offset_sigma_mv = 1000*sqrt(mean(errors*errors))
echo threshold_error_lsb = $&threshold_error_lsb
echo offset_sigma_mv = $&offset_sigma_mv
if timed > 0
  let decision_delay_ns = 1e9*vecmax(delays)
  echo decision_delay_ns = $&decision_delay_ns
end

* measure kickback on the tap above vcm
let clock_start = first + (lead + 4*span + 8 - 0.05)*period
let window = (time ge clock_start)*(time le clock_start + period)
let tap = v(xq.tap_p050)
let kickback_mv = 1000*(vecmax(tap*window - far*(1 - window)) - vecmin(tap*window + far*(1 - window)))
echo kickback_mv = $&kickback_mv
.endc
.end
