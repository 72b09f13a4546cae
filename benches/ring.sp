Laoring test-mode ring
.include "../cells/laoring.spice"
.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

* no input tone; the sampler is muted in test mode anyway
.param period=83.333333n
.param emf_peak=0
.param f_tone=3meg
.include "board.inc"

* test sequence, 2 ns after the clock edges as the logic drives it
vtest test_en_source 0 pwl(0 0 {period+2n} 0 {period+2.2n} {vdd})
vreset int_rst_source 0 pwl(0 0 {period+2n} 0 {period+2.2n} {vdd} {9*period+2n} {vdd} {9*period+2.2n} 0)
vkick kick_source 0 pwl(0 0 {9*period+2n} 0 {9*period+2.2n} {vdd} {10*period+2n} {vdd} {10*period+2.2n} 0)
rtest test_en_source test_en 100
rreset int_rst_source int_rst 100
rkick kick_source kick 100

xdut vdd vss inp inn refp refn clk test_en int_rst kick q8 q7 q6 q5 q4 q3 q2 q1 laoring

* Hold the step to 0.5 ns. After the clock's corner ngspice steps a tenth of
* the step before it, and with longer steps the hold latches flipped there.
.options klu trtol=20
.save v(xdut.o2p) v(xdut.o2n)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xdut.ph2)
.tran {period/4} {53*period} 0 0.5n

.control
run
rusage trantime
set wr_singlescale
set wr_vecnames

* keep every time point for the glitch count
wrdata glitches.txt v(xdut.ph2) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)

* resample J for the strobes
linearize v(xdut.o2p) v(xdut.o2n)
let j = v(xdut.o2p) - v(xdut.o2n)
wrdata ring.txt j
.endc
.end
