* Switched-capacitor common-mode feedback

.subckt cmfb vdd vss outp outn cmc vcm vbref ph1 ph1b ph2 ph2b

* sense capacitors
xcsp_1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit, sets the common-mode feedback factor with the sink gates
xcsn_1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit, sets the common-mode feedback factor with the sink gates

* refresh set a, charged in ph1, across the outputs in ph2
xcrap_1 topap botap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit, halves the common-mode error each phase
xsapvcmn botap ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsapvcmp botap ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsaprefn topap ph1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsaprefp topap ph1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsapoutn botap ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsapoutp botap ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsapcmcn topap ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsapcmcp topap ph2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xcran_1 topan botan sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit, halves the common-mode error each phase
xsanvcmn botan ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsanvcmp botan ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsanrefn topan ph1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsanrefp topan ph1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsanoutn botan ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsanoutp botan ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsancmcn topan ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsancmcp topan ph2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold

* refresh set b, charged in ph2, across the outputs in ph1
xcrbp_1 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit, halves the common-mode error each phase
xsbpvcmn botbp ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbpvcmp botbp ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbprefn topbp ph2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbprefp topbp ph2b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbpoutn botbp ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbpoutp botbp ph1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbpcmcn topbp ph1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbpcmcp topbp ph1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xcrbn_1 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one unit, halves the common-mode error each phase
xsbnvcmn botbn ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbnvcmp botbn ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbnrefn topbn ph2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbnrefp topbn ph2b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbnoutn botbn ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbnoutp botbn ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbncmcn topbn ph1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold
xsbncmcp topbn ph1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 1 ns into one unit at ss_cold

.ends cmfb
