* Flash quantizer
.subckt quantizer vdd vss o2p o2n refp refn clk q8 q7 q6 q5 q4 q3 q2 q1

* reference ladder
xr16 refp tap_p350 vss sky130_fd_pr__res_high_po w=1 l=8 $ 3 kohm, 17 uA keeps the 50 ohm feed drop near 1 mV
xr15 tap_p350 tap_p300 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr14 tap_p300 tap_p250 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr13 tap_p250 tap_p200 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr12 tap_p200 tap_p150 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr11 tap_p150 tap_p100 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr10 tap_p100 tap_p050 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr9 tap_p050 tap_mid vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr8 tap_mid tap_n050 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr7 tap_n050 tap_n100 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr6 tap_n100 tap_n150 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr5 tap_n150 tap_n200 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr4 tap_n200 tap_n250 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr3 tap_n250 tap_n300 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr2 tap_n300 tap_n350 vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16
xr1 tap_n350 refn vss sky130_fd_pr__res_high_po w=1 l=8 $ matches xr16

* tap decoupling
xdp350 vss tap_p350 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF absorbs kickback
xdp250 vss tap_p250 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF absorbs kickback
xdp150 vss tap_p150 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF absorbs kickback
xdp050 vss tap_p050 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF absorbs kickback
xdn050 vdd tap_n050 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS stays inverted below vcm
xdn150 vdd tap_n150 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS stays inverted below vcm
xdn250 vdd tap_n250 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS stays inverted below vcm
xdn350 vdd tap_n350 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS stays inverted below vcm

* local clock buffer
xclkp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the phase line
xclkn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the phase line
xclkp2 strobe clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 ns edge into 8 comparators
xclkn2 strobe clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 ns edge into 8 comparators

* comparators
* Comparator k decides (o2p - o2n) > (refp - refn), so its tap pair is
* (vcm + t_k/2, vcm - t_k/2), swapped below mid-scale.
x1 vdd vss o2p o2n tap_n350 tap_p350 strobe q1 comparator
x2 vdd vss o2p o2n tap_n250 tap_p250 strobe q2 comparator
x3 vdd vss o2p o2n tap_n150 tap_p150 strobe q3 comparator
x4 vdd vss o2p o2n tap_n050 tap_p050 strobe q4 comparator
x5 vdd vss o2p o2n tap_p050 tap_n050 strobe q5 comparator
x6 vdd vss o2p o2n tap_p150 tap_n150 strobe q6 comparator
x7 vdd vss o2p o2n tap_p250 tap_n250 strobe q7 comparator
x8 vdd vss o2p o2n tap_p350 tap_n350 strobe q8 comparator

* wire loads
cwclkb clkb vss 2f $ estimated wire
cwstrobe strobe vss 40f $ estimated wire
cwo2p o2p vss 20f $ estimated wire
cwo2n o2n vss 20f $ estimated wire
cwp350 tap_p350 vss 10f $ estimated wire
cwp250 tap_p250 vss 10f $ estimated wire
cwp150 tap_p150 vss 10f $ estimated wire
cwp050 tap_p050 vss 10f $ estimated wire
cwn050 tap_n050 vss 10f $ estimated wire
cwn150 tap_n150 vss 10f $ estimated wire
cwn250 tap_n250 vss 10f $ estimated wire
cwn350 tap_n350 vss 10f $ estimated wire
cwq8 q8 vss 10f $ estimated wire
cwq7 q7 vss 10f $ estimated wire
cwq6 q6 vss 10f $ estimated wire
cwq5 q5 vss 10f $ estimated wire
cwq4 q4 vss 10f $ estimated wire
cwq3 q3 vss 10f $ estimated wire
cwq2 q2 vss 10f $ estimated wire
cwq1 q1 vss 10f $ estimated wire
.ends quantizer
