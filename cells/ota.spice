* Folded-cascode OTA

.subckt ota vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp

* input pair
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 4 mS at 0.25 mA, gate near mid-rail at ss_cold
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 4 mS at 0.25 mA, gate near mid-rail at ss_cold
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=204 l=1 nf=34 ad=29.58 as=31.32 pd=213.86 ps=226.44 $ 34 bias units, 0.51 mA

* outp branch
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1.5 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28 $ 30 bias units, 0.45 mA, long for output resistance
xcaspp outp vbcp foldp vdd sky130_fd_pr__pfet_01v8 w=143 l=0.5 nf=26 ad=20.735 as=22.33 pd=150.54 ps=162.12 $ 13 bias units, short to keep the folding pole high
xcasnp outp vbcn sinkp vss sky130_fd_pr__nfet_01v8 w=65 l=1 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06 $ 13 bias units
xsinkcp sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.35 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88 $ 10 of 13 sink units under common-mode control, short at twice the W/L for a light cmc and more gm
xsinkbp sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 3 of 13 sink units fixed

* outn branch
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1.5 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28 $ 30 bias units, 0.45 mA, long for output resistance
xcaspn outn vbcp foldn vdd sky130_fd_pr__pfet_01v8 w=143 l=0.5 nf=26 ad=20.735 as=22.33 pd=150.54 ps=162.12 $ 13 bias units, short to keep the folding pole high
xcasnn outn vbcn sinkn vss sky130_fd_pr__nfet_01v8 w=65 l=1 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06 $ 13 bias units
xsinkcn sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.35 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88 $ 10 of 13 sink units under common-mode control, short at twice the W/L for a light cmc and more gm
xsinkbn sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 3 of 13 sink units fixed

.ends ota
