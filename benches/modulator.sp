Laoring modulator, -3 dBFS tone 3 bins above fs/4
.include "../cells/laoring.spice"
.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

* 0.566 V differential peak is -3 dBFS; 3.0703125 MHz is bin 131 of 512 at 12 MHz
.param period=83.333333n
.param emf_peak=0.566
.param f_tone=3.0703125meg
.param tone_phase=0
.include "board.inc"

* modulator with test mode off
xdut vdd vss inp inn refp refn clk vss vss vss q8 q7 q6 q5 q4 q3 q2 q1 laoring

* Hold the step to 2 ns. After the clock's corner ngspice steps a tenth of
* the step before it, and with the default step the hold latches flipped
* there. At 2 ns no code changed in phase 2 at tt, ss_cold or ff_hot, the
* loop's equations fitted each clock to 0.2 to 0.5 mV rms, and the clock took
* 8 % less CPU than at 1 ns.
.options klu trtol=20
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xdut.ph2) v(xdut.ph1) v(xdut.o2p) v(xdut.o2n) v(xdut.o1p) v(xdut.o1n)
.tran {period/4} {545*period} 0 2n

.control
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames

* keep every time point for the glitch count and the strobes
wrdata glitches.txt v(xdut.ph2) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xdut.ph1) v(xdut.o2p) v(xdut.o2n) v(xdut.o1p) v(xdut.o1n)

* resample for the strobes
linearize v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
wrdata levels.txt v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.endc
.end
