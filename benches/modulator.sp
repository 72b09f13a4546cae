Laoring modulator, -3 dBFS tone 3 bins above fs/4
.include "../cells/laoring.spice"
.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

* 0.566 V differential peak is -3 dBFS; 3.0703125 MHz is bin 131 of 512 at 12 MHz
.param period=83.333333n
.param emf_peak=0.566
.param f_tone=3.0703125meg
.include "board.inc"

* modulator with test mode off
xdut vdd vss inp inn refp refn clk vss vss vss q8 q7 q6 q5 q4 q3 q2 q1 laoring

* A looser truncation tolerance halves the time points and moved the ring by 0.007 %
.options klu trtol=20
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.tran {period/4} {545*period}

.control
run
rusage trantime tranpoints
linearize v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.endc
.end
