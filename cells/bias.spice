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
xrefnc vbn vbcn nref vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of the ota nmos cascode
xrefn nref vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit of the ota tail and sinks

* vbcn
xsrccn vbcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ mirror unit, 15 uA, 43 um2 for the nmos reference
xcasn vbcn vbcn cnx vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of the ota nmos cascode
xtrin cnx vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in triode, sets about 0.23 V across the ota sinks

* vbp reference, wide-swing
xsnkp vbp ng vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xcore1, 15 uA
xrefpc vbp vbcp pref vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ one unit of the ota pmos cascode
xrefp pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit of the ota current sources

* vbcp
xsnkcp vbcp ng vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xcore1, 15 uA
xcasp vbcp vbcp cpx vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ one unit of the ota pmos cascode
xtrip cpx vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ in triode, sets about 0.28 V across the ota sources

* vbref, replica of one ota half
* The branch copies an ota half's current sums at 1/2 scale, at the ota's
* finger widths, densities and drain levels, so the controlled sink's gate
* settles where that half balances. Every device is 7 um wide or more, as
* in the ota, because the kit's models are binned by total width and a
* narrower replica would sit in another bin.
xrsrc rfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1.5 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ 15 source units for the ota's 30, 225 uA
xrin rfold vcm rtail vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=0.5 nf=5 ad=6.525 as=6.525 pd=46.74 ps=46.74 $ at the input pair's density, sets the tail's drain
xrtail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 8 tail units for the ota's 17 a half
xrcasp vbref vbcp rfold vdd sky130_fd_pr__pfet_01v8 w=77 l=0.5 nf=14 ad=11.165 as=12.76 pd=81.06 ps=92.64 $ 7 pmos cascode units
xrcasn vbref vbcn rsink vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 7 nmos cascode units
xrsinkb rsink vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2 fixed sink units for the ota's 3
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
