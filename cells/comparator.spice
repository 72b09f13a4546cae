* Comparator with reference pair
.subckt comparator vdd vss inp inn refp refn clk q

* preamplifier
* The two input pairs sit in a static stage ahead of the latch, because a
* StrongARM driven from o2 directly kicked o2p by 210 mV at the strobe.
xinp stage_n inp common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 15 um2 for 4.6 mV offset sigma, LVT for the 0.5 V tap at ss_cold
xrefn stage_n refn common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinp
xinn stage_p inn common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinp
xrefp stage_p refp common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinp
xtail common vss vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm tail, about 15 uA
xloadn vdd stage_n vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kohm, gain near 4 with 3 ns settling
xloadp vdd stage_p vss sky130_fd_pr__res_high_po w=0.35 l=59 $ matches xloadn

* strobed latch
xstrobe tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resolves 0.1 mV in 3 ns at ss_cold
xlatchinp dp stage_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, offset divided by the preamplifier gain
xlatchinn dn stage_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xlatchinp
xlatchn1 outn outp dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for fast regeneration at ss_cold
xlatchn2 outp outn dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatchn1
xlatchp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for fast regeneration at ss_cold
xlatchp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatchp1

* reset switches
xresetp1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, 40 ns to precharge
xresetp2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xresetp1
xresetp3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the last decision from dp
xresetp4 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xresetp3

* hold latch
* Put outn and outp on the bottom device of each NAND stack so their load
* does not depend on the held state.
xsetp1 held outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load on outn
xsetp2 held heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsetn1 held heldb setmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xsetn2 setmid outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load on outn
xclearp1 heldb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xsetp1
xclearp2 heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xsetp2
xclearn1 heldb held clearmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xsetn1
xclearn2 clearmid outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xsetn2

* output buffer
xbufp q heldb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns into 20 fF and wire at ss_cold
xbufn q heldb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 ns into 20 fF and wire at ss_cold

* wire loads
cwcommon common vss 2f $ estimated wire
cwstagen stage_n vss 2f $ estimated wire
cwstagep stage_p vss 2f $ estimated wire
.ends comparator
