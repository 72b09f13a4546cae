* Constant-gm bias

.subckt bias vdd vss vcm vbn vbp vbcn vbcp vbref

* constant-gm core, 15 uA a branch
* The mirrors into the vbn and vbp references set the ota's ratio of source to
* sink current. The vbref replica carries the same ratio, so its error leaves
* the outputs' common mode alone.
xcore1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ near the ota input pair's density, 6 um2 for the pmos reference mirror
xcore2 pg ng rcore vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four times xcore1
xrcore rcore vss vss sky130_fd_pr__res_high_po w=0.35 l=3.95 $ about 5 kOhm, sets 15 uA with the 4:1 pair
xcore3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ mirror unit, 15 uA, 43 um2 for the nmos reference
xcore4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ mirror unit, 15 uA, 43 um2 for the nmos reference

* start-up
xstart1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xstart2 start ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xstart1 once the core runs
xstart3 pg start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pg low from the zero-current state

* vbn reference, wide-swing
xsrcn vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ mirror unit, 15 uA, 43 um2 for the nmos reference
xrefnc vbn vbcn nref vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of the ota nmos cascode
xrefn nref vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit of the ota tail and sinks

* vbcn
xsrccn vbcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ mirror unit, 15 uA, 43 um2 for the nmos reference
xcasn vbcn vbcn cnx vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of the ota nmos cascode
xtrin cnx vbcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ in triode, sets about 0.19 V across the ota sinks, 0.24 V at ss and 125 C

* vbp reference, wide-swing
xsnkp vbp ng vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xcore1, 15 uA
xrefpc vbp vbcp pref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit of the ota pmos cascode
xrefp pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.75 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ one unit of the ota current sources

* vbcp
xsnkcp vbcp ng vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xcore1, 15 uA
xcasp vbcp vbcp cpx vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit of the ota pmos cascode
xtrip cpx vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ in triode, sets about 0.2 V across the ota sources, 0.24 V at ss and 125 C

* vbref, replica of one ota half
* The branch copies an ota half's current sums at 1/2 scale, at the ota's
* finger widths, densities and drain levels, so the controlled sink's gate
* settles where that half balances. Every device is 7 um wide or more, as
* in the ota, because the kit's models are binned by total width and a
* narrower replica would sit in another bin.
xrsrc rfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=396 l=0.75 nf=22 ad=57.42 as=62.64 pd=402.38 ps=438.96 $ 22 source units for the ota's 44, 330 uA
xrin rfold vcm rtail vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ at the input pair's density, sets the tail's drain
xrtail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=84 l=1 nf=14 ad=12.18 as=13.92 pd=88.06 ps=100.64 $ 14 tail units for the ota's 28 a half
xrcasp vbref vbcp rfold vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 8 pmos cascode units
xrcasn vbref vbcn rsink vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 nmos cascode units
xrsinkb rsink vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 3 fixed sink units for the ota's 6
xrsinkc rsink vbref vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.35 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94 $ 5 controlled sink units for the ota's 10, its gate is vbref

* wires
cw_ng ng vss 2f $ estimated wire
cw_pg pg vss 2f $ estimated wire
cw_nref nref vss 2f $ estimated wire
cw_pref pref vss 2f $ estimated wire
cw_cnx cnx vss 2f $ estimated wire
cw_cpx cpx vss 2f $ estimated wire
cw_start start vss 2f $ estimated wire

.ends bias
