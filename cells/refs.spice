* Reference decoupling and mid-rail divider
.subckt refs vdd vss refp refn vcm

* mid-rail divider
xrtop refp vcm vss sky130_fd_pr__res_high_po w=1 l=11 $ 4 kOhm each leg, so switch charge moves vcm by millivolts, not tens
xrbottom vcm refn vss sky130_fd_pr__res_high_po w=1 l=11 $ equal to xrtop, so vcm sits at the ladder's midpoint

* mid-rail decoupling
xcvcm vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=125 $ 50 pF, 100 ns with the 2 kOhm divider

* reference decoupling
xcrefp vss refp vss vss sky130_fd_pr__nfet_01v8 w=7 l=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=50 $ 20 pF, 1 ns with the 50 Ohm feed
xcrefn vdd refn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=50 $ PMOS inverted at 0.5 V, 20 pF

* wire loads
cwrefp refp vss 20f $ estimated wire
cwrefn refn vss 20f $ estimated wire
cwvcm vcm vss 30f $ estimated wire
.ends refs
