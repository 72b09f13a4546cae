* Folded-cascode OTA

* Headroom at ss, 1.71 V and 125 C, outputs at vcm = 0.9 V +- 0.35 V
* outp at 1.25 V leaves 0.46 V: sources 0.24 V (vdsat 0.17), cascodes 0.22 V (vdsat 0.15)
* outn at 0.55 V: nmos cascodes 0.31 V (vdsat 0.16), sinks 0.24 V (vdsat 0.13)
* inputs at 0.9 V: tail at 0.28 V (vdsat 0.18), folding nodes at 1.46 V
* Gain target 66 dB small-signal at every corner. The ring moves by -3.85/A
* (ring bench at tt, gain lowered by resistors across the outputs), so 66 dB
* keeps it within 0.05 % of its place at tt and -40 C.

.subckt ota vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp

* input pair
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.35 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 $ 6.4 mS at 0.45 mA at ss and 125 C, short and wide for weak inversion at the old gate area
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.35 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 $ 6.4 mS at 0.45 mA at ss and 125 C, short and wide for weak inversion at the old gate area
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=336 l=1 nf=56 ad=48.72 as=50.46 pd=352.24 ps=364.82 $ 56 bias units, 0.84 mA

* outp branch
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=792 l=0.75 nf=44 ad=114.84 as=120.06 pd=804.76 ps=841.34 $ 44 bias units, 0.66 mA, short to keep the folding node light for the hold-phase margin
xcaspp outp vbcp foldp vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 16 bias units, 0.24 mA for a high folding pole
xcasnp outp vbcn sinkp vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 16 bias units, wide to stay saturated at 0.55 V out
xsinkcp sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.35 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88 $ 10 of 16 sink units under common-mode control, short at twice the W/L for a light cmc and more gm
xsinkbp sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ 6 of 16 sink units fixed

* outn branch
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=792 l=0.75 nf=44 ad=114.84 as=120.06 pd=804.76 ps=841.34 $ 44 bias units, 0.66 mA, short to keep the folding node light for the hold-phase margin
xcaspn outn vbcp foldn vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86 $ 16 bias units, 0.24 mA for a high folding pole
xcasnn outn vbcn sinkn vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 16 bias units, wide to stay saturated at 0.55 V out
xsinkcn sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.35 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88 $ 10 of 16 sink units under common-mode control, short at twice the W/L for a light cmc and more gm
xsinkbn sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ 6 of 16 sink units fixed

.ends ota
