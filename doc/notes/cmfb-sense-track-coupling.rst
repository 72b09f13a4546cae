Output common mode tilted by the sense node's track
===================================================

At the quantizer's strobe, o2's common mode on the extracted core followed J
at about -28 mV/V, so it spanned about 33 mV in the test-mode ring and
41 mV in the modulator bench of the CI run of 95ecc80 at tt. The
comparator's outer thresholds move about 2.5 mV per mV of it, and at those
common modes the quantizer bench read threshold_error 0.35 LSB at tt and
ff_hot. The schematic of the same circuit held o2's common mode within 3 mV
over the same ring.

Cause
  Inside the CMFB cell, the metal3 track of cmc ran beside the track of outp
  over the cell's whole length, and outn lay one track further off. The
  extraction put 23.4 fF between cmc2 and o2p and 6.7 fF between cmc2 and
  o2n, and 23.8 fF against 7.0 fF on INT1's cmc1. The switched-capacitor
  loop holds the charge on cmc, so it regulates a mean of the two outputs
  weighted by their capacitance to cmc. Each output reaches cmc through its
  sense unit and one refresh unit in every phase, about 150 fF, so the extra
  16.8 fF on outp tilts the held common mode by about -25 mV per volt of
  output difference. Because the refresh units carry the weighting of the
  phase before, part of the tilt follows the step of J rather than J, which
  is the scatter that a fit on J alone leaves.

  The quantizer's kickback and INT2's own circuit were ruled out by the
  schematic, which reads 0.1 mV/V with the same quantizer and the same
  sequence. Setting the two couplings to cmc on outp equal to those on outn
  in the extracted netlist alone, with nothing else changed, brought the
  slope to 1.8 mV/V.

Fix
  The CMFB cell's track order now puts cmc between vbref and vdd, three
  tracks from outn and four from outp. The couplings from cmc to the outputs
  read 6.3 fF (o2p) and 7.1 fF (o2n), and 6.7 and 7.4 fF on INT1. cmc gains
  about 35 fF to vdd and vbref, and vbref loses 32 fF to vdd. Only couplings
  of the CMFB's own nets changed, and the transistors are the same.

Measured effect
  o2's common mode at each rise of phase 1, fitted on J over the 40 strobes
  of the test-mode ring at tt and 27 C, J within plus or minus 0.55 V (ring
  bench's deck with o1, o2, vcm, cmc1 and cmc2 saved, nominal):

  .. list-table::
     :header-rows: 1

     * - Core
       - Slope
       - Residual, rms and worst
       - Range
     * - Schematic
       - +0.1 mV/V
       - 0.81 and 1.95 mV
       - 902.5 to 905.4 mV
     * - Extracted, before
       - -28.3 mV/V
       - 5.13 and 8.41 mV
       - 888.3 to 920.9 mV
     * - Extracted, before, cmc couplings set equal
       - +1.8 mV/V
       - 1.22 and 2.76 mV
       - 901.0 to 907.3 mV
     * - Extracted, after
       - +1.9 mV/V
       - 1.21 and 2.82 mV
       - 902.0 to 908.0 mV

  In the same runs o1's common mode in the middle of phase 2 went from
  -14.1 to +0.1 mV/V on o1's difference, and vcm at the strobe from -3.5 to
  +0.2 mV/V on J, so vcm's share was a consequence and not a second cause.

  A copy of the modulator bench cut to 161 clocks, at tt and 27 C with the
  same -3 dBFS tone, read o2's common mode at the 129 strobes after the first
  32 (nominal):

  .. list-table::
     :header-rows: 1

     * - Core
       - Slope
       - Residual, rms and worst
       - Range
     * - Extracted, before
       - -28.3 mV/V
       - 5.31 and 10.05 mV
       - 884.7 to 923.9 mV
     * - Extracted, after
       - +2.0 mV/V
       - 0.70 and 2.06 mV
       - 903.4 to 907.7 mV

  J spanned -0.69 to +0.61 V before and -0.65 to +0.65 V after, and no code
  changed while phase 2 was high in either run.

  The ring bench at tt, nominal, read 3.0061 MHz before and 3.0065 MHz
  after at 125 C, and 3.0114 MHz after at 27 C, where its deck run directly
  read 3.0110 MHz before. The loop-gain bench at tt met its rows before and
  after. The gain of the common-mode loops at 1 kHz fell by about 0.6 dB,
  most likely through the added capacitance on cmc:

  .. list-table::
     :header-rows: 1

     * - Loop
       - Before, -40 C
       - After, -40 C
       - Before, 125 C
       - After, 125 C
     * - INT1 common mode
       - 29.45 dB
       - 28.88 dB
       - 25.72 dB
       - 25.15 dB
     * - INT2 common mode
       - 30.54 dB
       - 29.90 dB
       - 26.79 dB
       - 26.15 dB

  The differential margins, the common-mode margins (88.9 to 90.5 degrees)
  and tau_int2 (6.14 ns at -40 C, 6.49 ns at 125 C) moved by less than
  0.5 degree and 0.01 ns. The redrawn core passes Magic's and KLayout's
  design rules and LVS, and its area is unchanged.

Effect on the loop
  The modulator bench on the redrawn core (``signoff sim``, nominal, commit
  fa1fddc) read:

  .. list-table::
     :header-rows: 1

     * - Corner
       - sndr_db
       - o2's common mode at the strobe
       - code_glitches
     * - tt
       - 55.90
       - 900.2 to 907.5 mV
       - 0
     * - ss_cold
       - 51.56
       - 898.3 to 904.7 mV
       - 0
     * - ff_hot
       - 49.61
       - 904.9 to 911.4 mV
       - 0

  The same bench at tt on the former core read 48.28 dB with the same
  settings (commit 45f4e3d). With the quantizer bench's common modes set to
  these ranges, widened by about 1 mV, the nominal runs read threshold_error
  0.1 LSB at each corner, one step of the staircase, and the 40 mismatch
  runs of each corner read at most 0.2 LSB at tt and ff_hot and 0.1 LSB at
  ss_cold (``signoff sim``, same commit with the new common modes).
