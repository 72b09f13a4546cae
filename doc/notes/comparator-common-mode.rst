Comparator thresholds moved by common mode
==========================================

With vcm 20 to 50 mV high, the quantizer read one LSB too far out on about a
third of the clocks, and the modulator lost its noise shaping (32 dB SNDR at
tt, where the ideal loop gives 52.7 dB for the same record). Once vcm was made
stiff, the quantizer bench at the loop's own common modes still failed
threshold_error at ss_cold, where the CMFB leaves o2 25 to 36 mV below the
ladder's midpoint.

Cause
  The preamplifier put all four inputs (inp with refn, inn with refp) on one
  resistor tail. A common-mode difference between o2 and the ladder taps
  steered the tail current between the signal and reference devices, which
  moved every threshold by 1.6 to 2 mV per mV, outwards when o2 sat low.

First fix
  vcm was made stiff (see the note on the mid-rail divider), so o2 sits within
  about 1 mV of the ladder's midpoint at tt. That left the corners, where the
  quantizer bench read these nominal figures with the first comparator:

  .. list-table::
     :header-rows: 1

     * - Corner
       - o2 common mode
       - Threshold shift, outwards
       - threshold_error
     * - tt
       - 893 to 899 mV
       - 0 to 20 mV
       - 0.10 LSB
     * - ss_cold
       - 864 to 877 mV
       - 40 to 70 mV
       - 0.35 LSB
     * - ff_hot
       - 918 to 924 mV
       - -35 to -40 mV
       - 0.20 LSB

Split-tail comparator, not kept
  A second comparator paired each input with the tap on its own side, inp
  with refp and inn with refn, each pair on its own 8 uA current-source tail
  (nfet_01v8, 8 um by 4 um, mirrored from one resistor and diode in the
  quantizer), with 30 kohm loads. Each pair then sees the common-mode
  difference plus or minus half the input's distance from the threshold,
  and the common-mode part cancels between the pairs at the loads. A signal pair of inp and inn with
  a reference pair of refp and refn would cancel it too, but each pair would
  have to stay unsteered over 0.7 V at the outer thresholds, which no tail
  leaves room for at 1.71 V.

  The lower pair's gates sit near 0.5 V, where an LVT device needs 0.48 V of
  gate voltage for 1 uA at ss_cold and leaves no room for a tail source. The
  level-shifted comparator lifted that pair with followers, which lagged in
  the loop (see its note). The input devices were therefore native (nfet_03v3_nvt, w = 20 um,
  l = 0.9 um), which left the lower tail 0.43 V at ss_cold and the upper pair
  0.39 V from drain to source at ff_hot. The strobe pulled the stage nodes
  down by 0.2 to 0.37 V and drove the conducting upper device into triode,
  which kicked o2's common mode by 20 mV, so each stage node got 50 fF of
  MIM capacitance to vdd.

  Nominal runs of the quantizer bench:

  .. list-table::
     :header-rows: 1

     * - Corner
       - threshold_error, first comparator
       - threshold_error, split tails
       - kickback_mv, first comparator
       - kickback_mv, split tails
     * - tt
       - 0.10 LSB
       - 0.00 LSB
       - 7.9
       - 4.7
     * - ss_cold
       - 0.35 LSB
       - 0.00 LSB
       - 6.6
       - 3.9
     * - ff_hot
       - 0.20 LSB
       - 0.10 LSB
       - 9.8
       - 6.2

  Copies of the bench at ss_cold with both common modes 30 mV lower (834 and
  847 mV) and 30 mV higher (894 and 907 mV), with levels 4 mV apart for the
  split tails, moved the outer thresholds by one 4 mV level at most, under
  0.06 mV per mV. The first comparator read an outward shift of 90 mV or
  more (the window's edge) at the lower pair and 20 and -20 mV at the upper
  one. A DC sweep of the preamplifier at tt moved its zero crossing by
  1.1 mV at the plus and minus 700 mV thresholds for 30 mV of common mode.
  In the 40 mismatch samples of the quantizer bench at ss_cold the worst
  threshold read 0.2 LSB in one sample, 0.1 LSB in 31 and 0 in 8, but the
  rising and falling readings of one threshold differed by 20 mV in
  18 samples and by 40 mV in two, against none in the first comparator's
  nominal runs.

  With o2 held at a threshold (0.1 V) and far from it (0.7 V) at tt, and a
  0.05 ns maximum step, the peak kicks at the strobe were, in mV:

  .. list-table::
     :header-rows: 1

     * - Comparator, o2
       - o2 differential
       - o2 common mode
       - tap_p050
       - tap_p350
     * - first, 0.1 V
       - 1.5
       - 12.6
       - 8.0
       - 7.0
     * - split tails, 0.1 V
       - 0.5
       - 8.3
       - 4.7
       - 4.2
     * - first, 0.7 V
       - 9.5
       - 15.0
       - 8.3
       - 6.0
     * - split tails, 0.7 V
       - 3.0
       - 8.9
       - 4.9
       - 4.3

  One split-tail comparator drew 23 uA at tt against 20 to 25 uA, the tail
  bias 8 uA more, and the quantizer had 229 MOSFETs against 212.

Failure in the loop
  The whole modulator at tt read its tone at -5.8 dBFS, so its post refused
  the record and printed no SNDR. Against o2 at the strobes, 1,547 of the
  4,360 decisions were wrong, many by several hundred millivolts, and o2
  swung to 1.7 V. A 14-clock run with comparator 5's nodes saved gave a wrong
  code at 12 of the 14 strobes. Comparator 5's stage nodes had the right sign
  at each of the ten strobes after start-up, yet it decided wrongly at four
  of them, once with its stage nodes 0.32 V apart, and its StrongARM went
  from reset to a full decision within one 0.28 ns time step. The same
  14 clocks at the default trtol, with the 0.5 ns maximum step kept, were
  wrong only at the three start-up strobes and at one strobe 3 mV from a
  threshold. The low stage node of a clear decision now sits at 1.28 V
  against 0.63 V with the first preamplifier, so the latch's input devices
  probably discharge its tail too fast for trtol=20 to follow the
  regeneration. Loads of 60 kohm still gave 7 wrong strobes of 14 at
  trtol=20, some by more than 400 mV, with o2 up to 1.15 V from mid-scale.
  Those were not examined further.

  The first comparator is kept. Its common-mode sensitivity stays open at
  ss_cold, and a comparator that removes it must also decide correctly in
  the modulator bench at trtol=20 or come with new settings proven by
  code_glitches at tt, ss_cold and ff_hot.

Common modes at the strobe
  The modulator bench now reads o2's common mode on the rise of phase 1,
  where the quantizer strobes, rather than at the end of phase 2. With the
  CMFB's replica reference the CI run of commit 95ecc80 read 884.7 to
  925.5 mV at tt, 882.2 to 919.6 mV at ss_cold and 885.9 to 933.2 mV at
  ff_hot. The spread follows J, about 20 mV either way, so it comes from the
  loop's swing and not from a fixed offset. At these common modes the
  quantizer bench read 0.35 LSB at tt and ff_hot and 0.20 LSB at ss_cold
  (nominal, outside CI), so threshold_error missed at tt and ff_hot.

  The swing's share was a flaw of the drawn core. The CMFB's sense node ran
  beside outp, so the common-mode loop held a weighted mean of the outputs
  (note "Output common mode tilted by the sense node's track"). With the
  track moved, o2's common mode at the strobe spans 7.3 mV at tt, 6.4 mV at
  ss_cold and 6.5 mV at ff_hot, and the first comparator meets
  threshold_error at those common modes (at most 0.2 LSB over the 40
  mismatch runs of each corner). Its sensitivity to common mode is
  unchanged.
