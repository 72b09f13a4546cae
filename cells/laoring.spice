* Laoring modulator
.subckt laoring vdd vss inp inn refp refn clk test_en int_rst kick q8 q7 q6 q5 q4 q3 q2 q1

* references and bias
xrefs vdd vss refp refn vcm refs
xbias vdd vss vcm vbn vbp vbcn vbcp vbref bias

* clock phases
xphases vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phases

* test-mode input buffers
xtestn1 test_enb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the logic's wire
xtestp1 test_enb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the logic's wire
xtestn2 test_on test_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sampler and DAC mux gates
xtestp2 test_on test_enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sampler and DAC mux gates
xrstn1 int_rstb int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the logic's wire
xrstp1 int_rstb int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the logic's wire
xrstn2 reset_on int_rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four reset gates
xrstp2 reset_on int_rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four reset gates
xkickn1 kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the logic's wire
xkickp1 kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the logic's wire
xkickn2 kick_on kickb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the DAC mux
xkickp2 kick_on kickb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the DAC mux

* loop
xsampler vdd vss inp inn vg1p vg1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb test_on sampler
xresonator vdd vss vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb reset_on vbn vbp vbcn vbcp vbref resonator
xquantizer vdd vss o2p o2n refp refn ph1 q8 q7 q6 q5 q4 q3 q2 q1 quantizer
xdac vdd vss q8 q7 q6 q5 q4 q3 q2 q1 test_on kick_on refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dac

* wire loads between blocks
cwvg1p vg1p vss 10f $ estimated wire, sampler and DAC to INT1
cwvg1n vg1n vss 10f $ estimated wire, sampler and DAC to INT1
cwo2p o2p vss 15f $ estimated wire, INT2 to the quantizer
cwo2n o2n vss 15f $ estimated wire, INT2 to the quantizer
cwtest test_on vss 10f $ estimated wire
cwreset reset_on vss 10f $ estimated wire
cwkick kick_on vss 10f $ estimated wire
.ends laoring
