Laoring test mode with its logic
.include "../cells/laoring.spice"
.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

.param period=83.333333n
.param emf_peak=0
.param f_tone=3meg
.param tone_phase=0
.include "board.inc"

* logic, with the test requested from the third clock
vreset_n reset_n_source 0 pwl(0 0 {0.6*period} 0 {0.6*period+1n} {vdd})
vstart start_source 0 pwl(0 0 {1.6*period} 0 {1.6*period+1n} {vdd})
ain [q8 q7 q6 q5 q4 q3 q2 q1 start_source reset_n_source clk] [dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dstart dreset_n dclk] to_logic
adut [dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dstart dreset_n dclk] [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dkick dint_rst dtest_en] test_logic
aout [dtest_en dint_rst dkick] [test_en_logic int_rst_logic kick_logic] to_ip
aflag [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid] [code7 code6 code5 code4 code3 code2 code1 code0 valid] to_flag
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_ip dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model to_flag dac_bridge out_low=0 out_high=1
.model test_logic d_cosim simulation="$ROOT/build/cosim/laoring_testmode_cosim.so"

* the logic drives the IP through its wires
rtest test_en_logic test_en 100
rreset int_rst_logic int_rst 100
rkick kick_logic kick 100
ctest test_en vss 20f
creset int_rst vss 20f
ckick kick vss 20f

xdut vdd vss inp inn refp refn clk test_en int_rst kick q8 q7 q6 q5 q4 q3 q2 q1 laoring

* Hold the step to 1 ns. After the clock's corner ngspice steps a tenth of
* the step before it, and with the default step the hold latches flipped
* there.
* ngspice cuts trtol to 1 once an XSPICE device is present, which took five
* times the time points, so xtrtol keeps it.
.options klu trtol=20 xtrtol=20
.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.o2p) v(xdut.o2n)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xdut.ph2) v(kick)
.tran {period/4} {300*period} 0 1n

.control
run
rusage trantime

* keep every time point for the glitch count
set wr_singlescale
set wr_vecnames
wrdata glitches.txt v(xdut.ph2) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)

* read the code and its flag at the end
let t_read = time[length(time) - 1] - 5n
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level$bit find v(code$bit) at=$&t_read
  let code = code + weight * (level$bit gt 0.5)
  let weight = weight * 2
end
meas tran level7 find v(code7) at=$&t_read
let code = code - 128 * (level7 gt 0.5)
meas tran valid_level find v(valid) at=$&t_read
let valid = valid_level gt 0.5

* a code that is not flagged valid reads as no frequency at all
let f_code_mhz = 3.0 * (1 + 0.00125 * code) * valid
echo "code = $&code"
echo "valid = $&valid"
echo "f_code_mhz = $&f_code_mhz"

* resample J and kick for the ring fit
linearize v(xdut.o2p) v(xdut.o2n) v(kick)
let j = v(xdut.o2p) - v(xdut.o2n)
wrdata ring.txt j v(kick)
.endc
.end
