* Feedback DAC
.subckt dac vdd vss q8 q7 q6 q5 q4 q3 q2 q1 test_en kick refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb

* test mode complement
xmn_test testb test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum drive
xmp_test testb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ static input, minimum drive

* unit 1 code, forced high in test mode
xmp_mux1a mux1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmp_mux1b d1b test_en mux1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmn_mux1a d1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_mux1b d1b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_code1 d1 d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code1 d1 d1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d1 d1 vss 2f $ estimated wire
cw_d1b d1b vss 2f $ estimated wire

* unit 2 code, forced high in test mode
xmp_mux2a mux2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmp_mux2b d2b test_en mux2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmn_mux2a d2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_mux2b d2b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_code2 d2 d2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code2 d2 d2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d2 d2 vss 2f $ estimated wire
cw_d2b d2b vss 2f $ estimated wire

* unit 3 code, forced high in test mode
xmp_mux3a mux3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmp_mux3b d3b test_en mux3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmn_mux3a d3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_mux3b d3b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_code3 d3 d3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code3 d3 d3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d3 d3 vss 2f $ estimated wire
cw_d3b d3b vss 2f $ estimated wire

* unit 4 code, forced high in test mode
xmp_mux4a mux4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmp_mux4b d4b test_en mux4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, drives four small gates
xmn_mux4a d4b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_mux4b d4b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives four small gates
xmn_code4 d4 d4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code4 d4 d4b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d4 d4 vss 2f $ estimated wire
cw_d4b d4b vss 2f $ estimated wire

* unit 5 code, the kick in test mode
xmn_mux5a d5b q5 mux5a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux5b mux5a testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux5c d5b kick mux5c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux5d mux5c test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmp_mux5a mux5p q5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux5b mux5p testb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux5c d5b kick mux5p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux5d d5b test_en mux5p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmn_code5 d5 d5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code5 d5 d5b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d5 d5 vss 2f $ estimated wire
cw_d5b d5b vss 2f $ estimated wire

* unit 6 code, the kick in test mode
xmn_mux6a d6b q6 mux6a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux6b mux6a testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux6c d6b kick mux6c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux6d mux6c test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmp_mux6a mux6p q6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux6b mux6p testb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux6c d6b kick mux6p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux6d d6b test_en mux6p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmn_code6 d6 d6b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code6 d6 d6b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d6 d6 vss 2f $ estimated wire
cw_d6b d6b vss 2f $ estimated wire

* unit 7 code, the kick in test mode
xmn_mux7a d7b q7 mux7a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux7b mux7a testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux7c d7b kick mux7c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux7d mux7c test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmp_mux7a mux7p q7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux7b mux7p testb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux7c d7b kick mux7p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmp_mux7d d7b test_en mux7p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, drives four small gates
xmn_code7 d7 d7b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code7 d7 d7b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d7 d7 vss 2f $ estimated wire
cw_d7b d7b vss 2f $ estimated wire

* unit 8 code, forced low in test mode
xmn_mux8a d8b q8 mux8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmn_mux8b mux8 testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives four small gates
xmp_mux8a d8b q8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives four small gates
xmp_mux8b d8b testb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives four small gates
xmn_code8 d8 d8b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two small gates
xmp_code8 d8 d8b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum, drives two small gates
cw_d8 d8 vss 2f $ estimated wire
cw_d8b d8b vss 2f $ estimated wire

* Codes change only while ph2 holds every reference gate off, so a new code
* cannot glitch a reference switch on.

* unit 1 reference gates
xmn_upp1a upp1b ph2 upp1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp1b upp1m d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp1a upp1b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp1b upp1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp1a downp1m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp1b downp1 d1 downp1m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp1a downp1 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp1b downp1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn1a upn1b ph2 upn1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn1b upn1m d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn1a upn1b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn1b upn1b d1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn1a downn1m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn1b downn1 d1b downn1m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn1a downn1 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn1b downn1 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* unit 2 reference gates
xmn_upp2a upp2b ph2 upp2m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp2b upp2m d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp2a upp2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp2b upp2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp2a downp2m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp2b downp2 d2 downp2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp2a downp2 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp2b downp2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn2a upn2b ph2 upn2m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn2b upn2m d2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn2a upn2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn2b upn2b d2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn2a downn2m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn2b downn2 d2b downn2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn2a downn2 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn2b downn2 d2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* unit 3 reference gates
xmn_upp3a upp3b ph2 upp3m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp3b upp3m d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp3a upp3b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp3b upp3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp3a downp3m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp3b downp3 d3 downp3m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp3a downp3 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp3b downp3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn3a upn3b ph2 upn3m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn3b upn3m d3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn3a upn3b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn3b upn3b d3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn3a downn3m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn3b downn3 d3b downn3m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn3a downn3 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn3b downn3 d3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* unit 4 reference gates
xmn_upp4a upp4b ph2 upp4m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp4b upp4m d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp4a upp4b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp4b upp4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp4a downp4m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp4b downp4 d4 downp4m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp4a downp4 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp4b downp4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn4a upn4b ph2 upn4m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn4b upn4m d4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn4a upn4b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn4b upn4b d4b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn4a downn4m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn4b downn4 d4b downn4m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn4a downn4 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn4b downn4 d4b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* unit 5 reference gates
xmn_upp5a upp5b ph2 upp5m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp5b upp5m d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp5a upp5b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp5b upp5b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp5a downp5m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp5b downp5 d5 downp5m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp5a downp5 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp5b downp5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn5a upn5b ph2 upn5m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn5b upn5m d5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn5a upn5b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn5b upn5b d5b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn5a downn5m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn5b downn5 d5b downn5m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn5a downn5 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn5b downn5 d5b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* unit 6 reference gates
xmn_upp6a upp6b ph2 upp6m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp6b upp6m d6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp6a upp6b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp6b upp6b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp6a downp6m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp6b downp6 d6 downp6m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp6a downp6 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp6b downp6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn6a upn6b ph2 upn6m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn6b upn6m d6b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn6a upn6b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn6b upn6b d6b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn6a downn6m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn6b downn6 d6b downn6m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn6a downn6 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn6b downn6 d6b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* unit 7 reference gates
xmn_upp7a upp7b ph2 upp7m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp7b upp7m d7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp7a upp7b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp7b upp7b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp7a downp7m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp7b downp7 d7 downp7m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp7a downp7 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp7b downp7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn7a upn7b ph2 upn7m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn7b upn7m d7b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn7a upn7b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn7b upn7b d7b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn7a downn7m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn7b downn7 d7b downn7m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn7a downn7 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn7b downn7 d7b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* unit 8 reference gates
xmn_upp8a upp8b ph2 upp8m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upp8b upp8m d8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upp8a upp8b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upp8b upp8b d8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downp8a downp8m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downp8b downp8 d8 downp8m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downp8a downp8 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downp8b downp8 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_upn8a upn8b ph2 upn8m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmn_upn8b upn8m d8b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, one small pfet gate
xmp_upn8a upn8b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_upn8b upn8b d8b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, one small pfet gate
xmp_downn8a downn8m ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmp_downn8b downn8 d8b downn8m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, one small nfet gate
xmn_downn8a downn8 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate
xmn_downn8b downn8 d8b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one small nfet gate

* positive side units
xmp_refp_p1 botp1 upp1b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p1 botp1 downp1 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p1 botp1 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p1 botp1 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp1 topp botp1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp1 botp1 vss 2f $ estimated m3 bottom plate
cw_botp1 botp1 vss 2f $ estimated wire
xmp_refp_p2 botp2 upp2b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p2 botp2 downp2 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p2 botp2 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p2 botp2 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp2 topp botp2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp2 botp2 vss 2f $ estimated m3 bottom plate
cw_botp2 botp2 vss 2f $ estimated wire
xmp_refp_p3 botp3 upp3b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p3 botp3 downp3 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p3 botp3 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p3 botp3 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp3 topp botp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp3 botp3 vss 2f $ estimated m3 bottom plate
cw_botp3 botp3 vss 2f $ estimated wire
xmp_refp_p4 botp4 upp4b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p4 botp4 downp4 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p4 botp4 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p4 botp4 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp4 topp botp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp4 botp4 vss 2f $ estimated m3 bottom plate
cw_botp4 botp4 vss 2f $ estimated wire
xmp_refp_p5 botp5 upp5b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p5 botp5 downp5 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p5 botp5 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p5 botp5 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp5 topp botp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp5 botp5 vss 2f $ estimated m3 bottom plate
cw_botp5 botp5 vss 2f $ estimated wire
xmp_refp_p6 botp6 upp6b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p6 botp6 downp6 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p6 botp6 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p6 botp6 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp6 topp botp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp6 botp6 vss 2f $ estimated m3 bottom plate
cw_botp6 botp6 vss 2f $ estimated wire
xmp_refp_p7 botp7 upp7b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p7 botp7 downp7 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p7 botp7 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p7 botp7 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp7 topp botp7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp7 botp7 vss 2f $ estimated m3 bottom plate
cw_botp7 botp7 vss 2f $ estimated wire
xmp_refp_p8 botp8 upp8b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_p8 botp8 downp8 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_p8 botp8 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_p8 botp8 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdp8 topp botp8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdp8 botp8 vss 2f $ estimated m3 bottom plate
cw_botp8 botp8 vss 2f $ estimated wire

* positive side top plates
xmn_topp topp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_topp topp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
xmn_sump topp ph1e vg1p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_sump topp ph1eb vg1p vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
cw_topp topp vss 10f $ estimated wire

* negative side units
xmp_refp_n1 botn1 upn1b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n1 botn1 downn1 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n1 botn1 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n1 botn1 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn1 topn botn1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn1 botn1 vss 2f $ estimated m3 bottom plate
cw_botn1 botn1 vss 2f $ estimated wire
xmp_refp_n2 botn2 upn2b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n2 botn2 downn2 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n2 botn2 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n2 botn2 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn2 topn botn2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn2 botn2 vss 2f $ estimated m3 bottom plate
cw_botn2 botn2 vss 2f $ estimated wire
xmp_refp_n3 botn3 upn3b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n3 botn3 downn3 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n3 botn3 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n3 botn3 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn3 topn botn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn3 botn3 vss 2f $ estimated m3 bottom plate
cw_botn3 botn3 vss 2f $ estimated wire
xmp_refp_n4 botn4 upn4b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n4 botn4 downn4 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n4 botn4 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n4 botn4 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn4 topn botn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn4 botn4 vss 2f $ estimated m3 bottom plate
cw_botn4 botn4 vss 2f $ estimated wire
xmp_refp_n5 botn5 upn5b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n5 botn5 downn5 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n5 botn5 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n5 botn5 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn5 topn botn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn5 botn5 vss 2f $ estimated m3 bottom plate
cw_botn5 botn5 vss 2f $ estimated wire
xmp_refp_n6 botn6 upn6b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n6 botn6 downn6 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n6 botn6 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n6 botn6 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn6 topn botn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn6 botn6 vss 2f $ estimated m3 bottom plate
cw_botn6 botn6 vss 2f $ estimated wire
xmp_refp_n7 botn7 upn7b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n7 botn7 downn7 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n7 botn7 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n7 botn7 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn7 topn botn7 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn7 botn7 vss 2f $ estimated m3 bottom plate
cw_botn7 botn7 vss 2f $ estimated wire
xmp_refp_n8 botn8 upn8b refp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit to refp, 0.4 ns with the top switch at ss_cold
xmn_refn_n8 botn8 downn8 refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to refn, 0.4 ns with the top switch at ss_cold
xmn_vcm_n8 botn8 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xmp_vcm_n8 botn8 ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one unit to vcm, 0.4 ns with the summing switch at ss_cold
xcdn8 topn botn8 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U, Cd
cb_cdn8 botn8 vss 2f $ estimated m3 bottom plate
cw_botn8 botn8 vss 2f $ estimated wire

* negative side top plates
xmn_topn topn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_topn topn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
xmn_sumn topn ph1e vg1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared by eight units, as in the sampler
xmp_sumn topn ph1eb vg1n vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ shared by eight units, as in the sampler
cw_topn topn vss 10f $ estimated wire

.ends
