Laoring test-mode ring on the core
.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

.param period=83.333333n

* core in test mode
* The sampler stays, muted, because its top plates still switch onto vg1 in
* phase 1 and load INT1 as they do in the whole circuit.
.subckt ring_core vdd vss refp refn clk test_on reset_on kick_on q8 q7 q6 q5 q4 q3 q2 q1
xrefs vdd vss refp refn vcm refs
xbias vdd vss vcm vbn vbp vbcn vbcp vbref bias
xphases vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phases
xsampler vdd vss vcm vcm vg1p vg1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb test_on sampler
xresonator vdd vss vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb reset_on vbn vbp vbcn vbcp vbref resonator
xquantizer vdd vss o2p o2n refp refn ph1 q8 q7 q6 q5 q4 q3 q2 q1 quantizer
xdac vdd vss q8 q7 q6 q5 q4 q3 q2 q1 test_on kick_on refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dac
cwvg1p vg1p vss 10f $ estimated wire, sampler and DAC to INT1
cwvg1n vg1n vss 10f $ estimated wire, sampler and DAC to INT1
cwo2p o2p vss 15f $ estimated wire, INT2 to the quantizer
cwo2n o2n vss 15f $ estimated wire, INT2 to the quantizer
.ends ring_core

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* references through 50 Ohm
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 50
rrefn refn_source refn 50

* clock with 0.2 ns edges through 100 Ohm
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clk 100

* test sequence, 2 ns after the clock edges as the logic's buffers drive it
* Test mode and reset already hold at the operating point, so the first clock
* releases the reset and gives the kick.
vtest test_source 0 {vdd}
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vkick kick_source 0 pwl(0 0 2n 0 2.2n {vdd} {period+2n} {vdd} {period+2.2n} 0)
rtest test_source test_on 100
rreset reset_source reset_on 100
rkick kick_source kick_on 100
ctest test_on vss 10f $ estimated wire
creset reset_on vss 10f $ estimated wire
ckick kick_on vss 10f $ estimated wire

xdut vdd vss refp refn clk test_on reset_on kick_on q8 q7 q6 q5 q4 q3 q2 q1 ring_core

* output loads, the logic's inputs and wire
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cq8 q8 vss 10f

* start in reset at the running common modes
* The CMFB's sense capacitors give cmc no DC path, so an operating point of
* its own leaves the outputs near ground. Hold the outputs at vcm and both cmc
* nodes at vbref, read from a first operating point, so that the ring can be
* kicked in the first clock.
.param common_start={vdd/2} bias_start=0.7
.ic v(xdut.o1p)={common_start} v(xdut.o1n)={common_start}
.ic v(xdut.o2p)={common_start} v(xdut.o2n)={common_start}
.ic v(xdut.xresonator.cmc1)={bias_start} v(xdut.xresonator.cmc2)={bias_start}

* Hold the step to 1 ns. After the clock's corner ngspice steps a tenth of
* the step before it, and with the default step the hold latches flipped
* there. The run ends at the fit's twenty-fourth strobe.
.options klu trtol=20
.save v(xdut.o2p) v(xdut.o2n)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xdut.ph2)
.save v(xdut.vcm) v(xdut.vbref)
.tran {period/4} {26.25*period} 0 1n

.control
* read vcm and vbref, then restart with them
op
let common_op = v(xdut.vcm)
let bias_op = v(xdut.vbref)
echo "start from vcm $&common_op V and vbref $&bias_op V"
alterparam common_start = $&common_op
alterparam bias_start = $&bias_op
reset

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
