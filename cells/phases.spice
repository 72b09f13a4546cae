* Two-phase clock generator
.subckt phases vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb

* clock input
xmin1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the clock pin
xmip1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal edges with the nfet
xmin2 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate input
xmip2 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal edges with the nfet
cw_clkn clkn vss 3f $ estimated wire
cw_clkp clkp vss 3f $ estimated wire

* phase 1 latch gate
xm1na1 a1 clkp m1a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
xm1na2 m1a ph2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
xm1pa1 a1 clkp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal edges with the series pair
xm1pa2 a1 ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal edges with the series pair

* phase 1 gap delay
xm1ne e1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the gap
xm1pe e1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the gap
xm1nf f1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the gap
xm1pf f1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the gap
xm1ng g1 f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a sharp edge
xm1pg g1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ restores a sharp edge

* phase 1 early-edge delay
xm1nh h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.56 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the early lead
xm1ph h1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.56 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the early lead
xm1ni i1 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.56 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the early lead
xm1pi i1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.56 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the early lead
xm1nj j1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.56 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the early lead
xm1pj j1 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.56 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the early lead
xm1nk k1 j1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a sharp edge
xm1pk k1 j1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ restores a sharp edge

* phase 1 early and late gates
xm1nea ne1 g1 m1e vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair drives both driver paths
xm1neb m1e k1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair drives both driver paths
xm1pea ne1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal edges with the series pair
xm1peb ne1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal edges with the series pair
xm1nla nl1 vdd m1l vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy input matches the early gate
xm1nlb m1l k1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the early gate
xm1pla nl1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ held off, matches the early gate load
xm1plb nl1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the early gate
cw_ne1 ne1 vss 3f $ estimated wire
cw_nl1 nl1 vss 3f $ estimated wire

* phase 1 early drivers
xm1n1e s1e ne1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout 4 taper
xm1p1e s1e ne1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4 taper
xm1n2e t1e s1e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fanout 4 taper
xm1p2e t1e s1e vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ fanout 4 taper
xm1n3e ph1e t1e vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm1p3e ph1e t1e vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
xm1n4e u1e ne1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two-stage path matches three stages
xm1p4e u1e ne1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ two-stage path matches three stages
xm1n5e ph1eb u1e vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm1p5e ph1eb u1e vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
cw_t1e t1e vss 5f $ estimated wire
cw_u1e u1e vss 5f $ estimated wire

* phase 1 late drivers
xm1n1l s1l nl1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout 4 taper
xm1p1l s1l nl1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4 taper
xm1n2l t1l s1l vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fanout 4 taper
xm1p2l t1l s1l vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ fanout 4 taper
xm1n3l ph1 t1l vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm1p3l ph1 t1l vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
xm1n4l u1l nl1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two-stage path matches three stages
xm1p4l u1l nl1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ two-stage path matches three stages
xm1n5l ph1b u1l vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm1p5l ph1b u1l vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
cw_t1l t1l vss 5f $ estimated wire
cw_u1l u1l vss 5f $ estimated wire

* phase 2 latch gate
xm2na1 a2 clkn m2a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
xm2na2 m2a ph1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
xm2pa1 a2 clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal edges with the series pair
xm2pa2 a2 ph1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal edges with the series pair

* phase 2 gap delay
xm2ne e2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the gap
xm2pe e2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the gap
xm2nf f2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the gap
xm2pf f2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the gap
xm2ng g2 f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a sharp edge
xm2pg g2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ restores a sharp edge

* phase 2 early-edge delay
xm2nh h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.56 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the early lead
xm2ph h2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.56 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the early lead
xm2ni i2 h2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.56 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the early lead
xm2pi i2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.56 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the early lead
xm2nj j2 i2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.56 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel sets the early lead
xm2pj j2 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.56 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel sets the early lead
xm2nk k2 j2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a sharp edge
xm2pk k2 j2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ restores a sharp edge

* phase 2 early and late gates
xm2nea ne2 g2 m2e vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair drives both driver paths
xm2neb m2e k2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair drives both driver paths
xm2pea ne2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal edges with the series pair
xm2peb ne2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal edges with the series pair
xm2nla nl2 vdd m2l vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy input matches the early gate
xm2nlb m2l k2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the early gate
xm2pla nl2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ held off, matches the early gate load
xm2plb nl2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the early gate
cw_ne2 ne2 vss 3f $ estimated wire
cw_nl2 nl2 vss 3f $ estimated wire

* phase 2 early drivers
xm2n1e s2e ne2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout 4 taper
xm2p1e s2e ne2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4 taper
xm2n2e t2e s2e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fanout 4 taper
xm2p2e t2e s2e vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ fanout 4 taper
xm2n3e ph2e t2e vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm2p3e ph2e t2e vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
xm2n4e u2e ne2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two-stage path matches three stages
xm2p4e u2e ne2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ two-stage path matches three stages
xm2n5e ph2eb u2e vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm2p5e ph2eb u2e vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
cw_t2e t2e vss 5f $ estimated wire
cw_u2e u2e vss 5f $ estimated wire

* phase 2 late drivers
xm2n1l s2l nl2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout 4 taper
xm2p1l s2l nl2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4 taper
xm2n2l t2l s2l vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fanout 4 taper
xm2p2l t2l s2l vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ fanout 4 taper
xm2n3l ph2 t2l vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm2p3l ph2 t2l vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
xm2n4l u2l nl2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two-stage path matches three stages
xm2p4l u2l nl2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ two-stage path matches three stages
xm2n5l ph2b u2l vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 ns edge into 1.5 pF at ss_cold
xm2p5l ph2b u2l vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.3 ns edge into 1.5 pF at ss_cold
cw_t2l t2l vss 5f $ estimated wire
cw_u2l u2l vss 5f $ estimated wire

.ends
