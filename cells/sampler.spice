* Input sampler
.subckt sampler vdd vss inp inn vg1p vg1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb test_en

* test mode complement
xmn_test testb test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum drive
xmp_test testb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ static input, minimum drive

* input switch gates
* The test_en gate delays these past ph2, which keeps the top plate opening first.
xmn_tracka trackb ph2 track_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series pair, fast turn-on of both input pfets
xmn_trackb track_mid testb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series pair, fast turn-on of both input pfets
xmp_tracka trackb ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ opens both input pfets well inside the gap
xmp_trackb trackb testb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ opens both input pfets well inside the gap
xmp_trackc track_top ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series pair, fast turn-on of both input nfets
xmp_trackd track test_en track_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series pair, fast turn-on of both input nfets
xmn_trackc track ph2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens both input nfets well inside the gap
xmn_trackd track test_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens both input nfets well inside the gap
cw_trackb trackb vss 10f $ estimated wire
cw_track track vss 10f $ estimated wire

* bottom plate rest gates
xmp_resta rest_top ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pair, fast turn-on of both rest pfets
xmp_restb restb test_en rest_top vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pair, fast turn-on of both rest pfets
xmn_resta restb ph1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens both rest pfets well inside the gap
xmn_restb restb test_en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens both rest pfets well inside the gap
xmn_restc rest ph1b rest_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-on of both rest nfets
xmn_restd rest_mid testb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-on of both rest nfets
xmp_restc rest ph1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal edges with the series pair
xmp_restd rest testb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal edges with the series pair
cw_restb restb vss 10f $ estimated wire
cw_rest rest vss 10f $ estimated wire

* positive side
xmn_inp inp track botp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tau spread under 0.05 ns over the input swing at ss_cold
xmp_inp inp trackb botp vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ tau spread under 0.05 ns over the input swing at ss_cold
xmn_botp botp rest vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ adds under 0.2 ns to the transfer at ss_cold
xmp_botp botp restb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ adds under 0.2 ns to the transfer at ss_cold
xmn_topp topp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ adds under 0.2 ns to the sampling tau at ss_cold
xmp_topp topp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ adds under 0.2 ns to the sampling tau at ss_cold
xmn_sump topp ph1e vg1p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ adds under 0.2 ns to the transfer at ss_cold
xmp_sump topp ph1eb vg1p vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ adds under 0.2 ns to the transfer at ss_cold
xc1p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p1 botp vss 2f $ estimated m3 bottom plate
xc1p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p2 botp vss 2f $ estimated m3 bottom plate
xc1p3 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p3 botp vss 2f $ estimated m3 bottom plate
xc1p4 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p4 botp vss 2f $ estimated m3 bottom plate
xc1p5 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p5 botp vss 2f $ estimated m3 bottom plate
xc1p6 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p6 botp vss 2f $ estimated m3 bottom plate
xc1p7 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p7 botp vss 2f $ estimated m3 bottom plate
xc1p8 topp botp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1p8 botp vss 2f $ estimated m3 bottom plate
cw_botp botp vss 10f $ estimated wire
cw_topp topp vss 5f $ estimated wire

* negative side
xmn_inn inn track botn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tau spread under 0.05 ns over the input swing at ss_cold
xmp_inn inn trackb botn vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ tau spread under 0.05 ns over the input swing at ss_cold
xmn_botn botn rest vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ adds under 0.2 ns to the transfer at ss_cold
xmp_botn botn restb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ adds under 0.2 ns to the transfer at ss_cold
xmn_topn topn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ adds under 0.2 ns to the sampling tau at ss_cold
xmp_topn topn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ adds under 0.2 ns to the sampling tau at ss_cold
xmn_sumn topn ph1e vg1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ adds under 0.2 ns to the transfer at ss_cold
xmp_sumn topn ph1eb vg1n vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=1 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ adds under 0.2 ns to the transfer at ss_cold
xc1n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n1 botn vss 2f $ estimated m3 bottom plate
xc1n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n2 botn vss 2f $ estimated m3 bottom plate
xc1n3 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n3 botn vss 2f $ estimated m3 bottom plate
xc1n4 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n4 botn vss 2f $ estimated m3 bottom plate
xc1n5 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n5 botn vss 2f $ estimated m3 bottom plate
xc1n6 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n6 botn vss 2f $ estimated m3 bottom plate
xc1n7 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n7 botn vss 2f $ estimated m3 bottom plate
xc1n8 topn botn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit U of the eight in C1
cb_c1n8 botn vss 2f $ estimated m3 bottom plate
cw_botn botn vss 10f $ estimated wire
cw_topn topn vss 5f $ estimated wire

.ends
