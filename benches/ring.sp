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

* A looser truncation tolerance halves the time points and moved the ring by 0.007 %
.options klu trtol=20
.save v(xdut.o2p) v(xdut.o2n)
.tran {period/4} {53*period}

.control
run
rusage trantime
linearize v(xdut.o2p) v(xdut.o2n)
let j = v(xdut.o2p) - v(xdut.o2n)
set wr_singlescale
set wr_vecnames
wrdata ring.txt j
.endc
.end
