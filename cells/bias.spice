* Constant-gm bias

.subckt bias vdd vss vbn vbp vbcn vbcp

* constant-gm core, 15 uA a branch
* The mirrors into the vbn and vbp references set the ota's ratio of source to
* sink current, which its common-mode feedback corrects over only about 20 %.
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

* wires
cw_ng ng vss 2f $ estimated wire
cw_pg pg vss 2f $ estimated wire
cw_nref nref vss 2f $ estimated wire
cw_pref pref vss 2f $ estimated wire
cw_cnx cnx vss 2f $ estimated wire
cw_cpx cpx vss 2f $ estimated wire
cw_start start vss 2f $ estimated wire

.ends bias
