* Feedback DAC
.subckt dac vdd vss q8 q7 q6 q5 q4 q3 q2 q1 test_en kick refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb

* test mode complement
xmn_test testb test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum drive
xmp_test testb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ static input, minimum drive

* unit 1 code, forced high in test mode
xmp_mux1a mux1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmp_mux1b d1b test_en mux1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmn_mux1a d1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_mux1b d1b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_code1 d1 d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code1 d1 d1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d1 d1 vss 2f $ estimated wire
cw_d1b d1b vss 2f $ estimated wire

* unit 2 code, forced high in test mode
xmp_mux2a mux2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmp_mux2b d2b test_en mux2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmn_mux2a d2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_mux2b d2b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_code2 d2 d2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code2 d2 d2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d2 d2 vss 2f $ estimated wire
cw_d2b d2b vss 2f $ estimated wire

* unit 3 code, forced high in test mode
xmp_mux3a mux3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmp_mux3b d3b test_en mux3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmn_mux3a d3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_mux3b d3b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_code3 d3 d3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code3 d3 d3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d3 d3 vss 2f $ estimated wire
cw_d3b d3b vss 2f $ estimated wire

* unit 4 code, forced high in test mode
xmp_mux4a mux4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmp_mux4b d4b test_en mux4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives the inverter and two stack gates
xmn_mux4a d4b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_mux4b d4b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the inverter and two stack gates
xmn_code4 d4 d4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code4 d4 d4b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d4 d4 vss 2f $ estimated wire
cw_d4b d4b vss 2f $ estimated wire

* unit 5 code, the kick in test mode
xmn_mux5a d5b q5 mux5a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux5b mux5a testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux5c d5b kick mux5c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux5d mux5c test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmp_mux5a mux5p q5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux5b mux5p testb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux5c d5b kick mux5p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux5d d5b test_en mux5p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmn_code5 d5 d5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code5 d5 d5b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d5 d5 vss 2f $ estimated wire
cw_d5b d5b vss 2f $ estimated wire

* unit 6 code, the kick in test mode
xmn_mux6a d6b q6 mux6a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux6b mux6a testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux6c d6b kick mux6c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux6d mux6c test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmp_mux6a mux6p q6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux6b mux6p testb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux6c d6b kick mux6p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux6d d6b test_en mux6p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmn_code6 d6 d6b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code6 d6 d6b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d6 d6 vss 2f $ estimated wire
cw_d6b d6b vss 2f $ estimated wire

* unit 7 code, the kick in test mode
xmn_mux7a d7b q7 mux7a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux7b mux7a testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux7c d7b kick mux7c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux7d mux7c test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmp_mux7a mux7p q7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux7b mux7p testb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux7c d7b kick mux7p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmp_mux7d d7b test_en mux7p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives the inverter and two stack gates
xmn_code7 d7 d7b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code7 d7 d7b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d7 d7 vss 2f $ estimated wire
cw_d7b d7b vss 2f $ estimated wire

* unit 8 code, forced low in test mode
xmn_mux8a d8b q8 mux8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmn_mux8b mux8 testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the inverter and two stack gates
xmp_mux8a d8b q8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives the inverter and two stack gates
xmp_mux8b d8b testb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives the inverter and two stack gates
xmn_code8 d8 d8b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two stack gates
xmp_code8 d8 d8b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two stack gates
cw_d8 d8 vss 2f $ estimated wire
cw_d8b d8b vss 2f $ estimated wire

* Codes change in phase 1, while the phase 2 device of every stack is off,
* so a new code cannot reach a plate. The code device sits at the reference
* and the phase 2 device at the plate, so the plates see only clock charge.

* positive side units
* Each plate is one unit U of Cd. Its stack passes the reference in 0.6 ns
* with the top switch at ss_cold, its vcm gate takes 0.4 ns with the summing
* switch, and its estimated bottom plate and wire are lumped.
xmp_refp_p1 upp1 d1b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p1 botp1 ph2b upp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p1 downp1 d1b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p1 botp1 ph2 downp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p1 botp1 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p1 botp1 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp1 topp botp1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp1 botp1 vss 4f
xmp_refp_p2 upp2 d2b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p2 botp2 ph2b upp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p2 downp2 d2b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p2 botp2 ph2 downp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p2 botp2 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p2 botp2 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp2 topp botp2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp2 botp2 vss 4f
xmp_refp_p3 upp3 d3b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p3 botp3 ph2b upp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p3 downp3 d3b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p3 botp3 ph2 downp3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p3 botp3 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p3 botp3 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp3 topp botp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp3 botp3 vss 4f
xmp_refp_p4 upp4 d4b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p4 botp4 ph2b upp4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p4 downp4 d4b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p4 botp4 ph2 downp4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p4 botp4 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p4 botp4 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp4 topp botp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp4 botp4 vss 4f
xmp_refp_p5 upp5 d5b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p5 botp5 ph2b upp5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p5 downp5 d5b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p5 botp5 ph2 downp5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p5 botp5 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p5 botp5 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp5 topp botp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp5 botp5 vss 4f
xmp_refp_p6 upp6 d6b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p6 botp6 ph2b upp6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p6 downp6 d6b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p6 botp6 ph2 downp6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p6 botp6 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p6 botp6 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp6 topp botp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp6 botp6 vss 4f
xmp_refp_p7 upp7 d7b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p7 botp7 ph2b upp7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p7 downp7 d7b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p7 botp7 ph2 downp7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p7 botp7 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p7 botp7 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp7 topp botp7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp7 botp7 vss 4f
xmp_refp_p8 upp8 d8b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_p8 botp8 ph2b upp8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_p8 downp8 d8b refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_p8 botp8 ph2 downp8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_p8 botp8 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_p8 botp8 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdp8 topp botp8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botp8 botp8 vss 4f

* positive side top plates
xmn_topp topp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_topp topp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
xmn_sump topp ph1e vg1p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_sump topp ph1eb vg1p vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
cw_topp topp vss 10f $ estimated wire

* negative side units
* Each plate is one unit U of Cd. Its stack passes the reference in 0.6 ns
* with the top switch at ss_cold, its vcm gate takes 0.4 ns with the summing
* switch, and its estimated bottom plate and wire are lumped.
xmp_refp_n1 upn1 d1 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n1 botn1 ph2b upn1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n1 downn1 d1 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n1 botn1 ph2 downn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n1 botn1 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n1 botn1 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn1 topn botn1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn1 botn1 vss 4f
xmp_refp_n2 upn2 d2 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n2 botn2 ph2b upn2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n2 downn2 d2 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n2 botn2 ph2 downn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n2 botn2 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n2 botn2 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn2 topn botn2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn2 botn2 vss 4f
xmp_refp_n3 upn3 d3 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n3 botn3 ph2b upn3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n3 downn3 d3 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n3 botn3 ph2 downn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n3 botn3 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n3 botn3 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn3 topn botn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn3 botn3 vss 4f
xmp_refp_n4 upn4 d4 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n4 botn4 ph2b upn4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n4 downn4 d4 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n4 botn4 ph2 downn4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n4 botn4 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n4 botn4 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn4 topn botn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn4 botn4 vss 4f
xmp_refp_n5 upn5 d5 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n5 botn5 ph2b upn5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n5 downn5 d5 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n5 botn5 ph2 downn5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n5 botn5 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n5 botn5 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn5 topn botn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn5 botn5 vss 4f
xmp_refp_n6 upn6 d6 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n6 botn6 ph2b upn6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n6 downn6 d6 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n6 botn6 ph2 downn6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n6 botn6 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n6 botn6 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn6 topn botn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn6 botn6 vss 4f
xmp_refp_n7 upn7 d7 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n7 botn7 ph2b upn7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n7 downn7 d7 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n7 botn7 ph2 downn7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n7 botn7 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n7 botn7 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn7 topn botn7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn7 botn7 vss 4f
xmp_refp_n8 upn8 d8 refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ph2_n8 botn8 ph2b upn8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_refn_n8 downn8 d8 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ph2_n8 botn8 ph2 downn8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_vcm_n8 botn8 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_vcm_n8 botn8 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcdn8 topn botn8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cw_botn8 botn8 vss 4f

* negative side top plates
xmn_topn topn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_topn topn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
xmn_sumn topn ph1e vg1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_sumn topn ph1eb vg1n vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
cw_topn topn vss 10f $ estimated wire

.ends
