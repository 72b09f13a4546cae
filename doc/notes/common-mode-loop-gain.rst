Common-mode loop gain in the hold phase
=======================================

Once the loop-gain bench judged each loop at 1 kHz before reading its
margin, pm_int1_cm and pm_int2_cm failed at every corner and temperature but
ff_hot at -40 C. The common-mode loops of the hold setups had 16.9 to
22.1 dB of gain there against the 20 dB that a loop must show, although their
margins were 93 to 101 degrees. The same CMFB left the outputs' common mode
up to 16.6 mV off vcm at ss_cold, which the quantizer's thresholds follow at
about 2 mV per mV.

Cause
  The switched-capacitor sense couples the output common mode onto cmc
  through one 76 fF unit a side, and cmc carried the gates of twelve sink
  units of w=6 um and l=1 um, about 0.4 pF, so only about a third of the
  output's movement reached the sinks. In the hold setup vg1 follows o1
  through Cf1, so the input pair's tail node follows the output's common
  mode too, and the loop through cmc reads about 10 dB less than in the
  integrating setup. The tail's output conductance, which then works
  against the sinks, is the likely reason.

  The output common-mode error came from the refresh level. The CMFB
  refreshes cmc to vbref, which was vbn, the gate of one l=1 unit in the
  bias cell. The OTA's source, tail and sink units do not carry exactly the
  reference's current, because the kit's models depend on a device's total
  width, through their bins (the widest of which starts at 7 um) and a
  width term. At tt and -40 C an OTA tail unit carried about 5 % more than
  the bias cell's 6 um reference unit. At vbn the controlled sinks carried
  the wrong share, and the outputs settled where the CMFB made up the
  difference.

First attempt
  The controlled sink units were halved in length and width (w=3 um,
  l=0.5 um a finger, same W/L), which cut their gate capacitance by four.
  The gain at 1 kHz rose to 24.0 to 27.2 dB, but with cmc refreshed to vbn
  the outputs settled 32 mV (-40 C) and 56 mV (125 C) from vcm at ss_cold,
  so the change was taken back.

Fix
  The bias cell now makes vbref with a replica of one OTA half at about half
  scale: 15 source units, an input device at vcm over 8 tail units, 7
  cascode units each side, 2 fixed sinks and 5 controlled sinks whose gate
  is the replica's output. The replica keeps the OTA's finger widths,
  lengths, current densities and drain levels, and every device is at least
  7 um wide, so that each sits in the same model bin as its OTA
  counterpart. A first replica with single 6 um and 3 um sinks still left
  the outputs 4 to 17 mV low in a DC fixture with an ideal servo, because
  one controlled finger alone carried 17 % less than a finger of the OTA's
  six-finger device at the same gate voltage.

  With vbref free of the systematic error, more of the sink can be put
  under control. 10 of the 13 sink units are now controlled, at w=4.2 um and
  l=0.35 um a finger (W/L 12 against 6 before), and 3 stay fixed at vbn.
  l=0.25 um gave about 1.3 dB more, but the kit's generator staggers the
  gate contacts of such a device above and below, which the layout script's
  gate strap does not handle. The replica draws about 225 uA, and it adds
  the ports vcm and vbref to the bias cell and vbref to the resonator.

Measured effect
  Loop gain of the hold setups' common-mode loops at 1 kHz, lower of INT1
  and INT2, with their margins (loop-gain bench, nominal):

  .. list-table::
     :header-rows: 1

     * - Case
       - Schematic, before
       - Schematic, after
       - Extracted, after
       - Common-mode margin, extracted
     * - tt, -40 C
       - 20.5 dB
       - 30.2 dB
       - 29.5 dB
       - 88.9 deg
     * - tt, 125 C
       - 17.9 dB
       - 26.4 dB
       - 25.7 dB
       - 89.1 deg
     * - ss_cold, -40 C
       -
       - 29.6 dB
       - 28.8 dB
       - 86.3 deg
     * - ss_cold, 125 C
       -
       - 26.3 dB
       - 25.6 dB
       - 88.1 deg
     * - ff_hot, -40 C
       -
       - 30.2 dB
       - 29.6 dB
       - 89.7 deg
     * - ff_hot, 125 C
       -
       - 25.7 dB
       - 25.1 dB
       - 90.0 deg

  On the extracted core the differential margins (71.4 to 78.7 degrees) and
  tau_int2 (5.05 to 7.40 ns) read as before. The open-loop gain at swing
  (a0_db, schematic) fell with the short controlled sinks, to 68.5 to
  68.9 dB at -40 C from 69.7 to 70.0 dB, and at 125 C to 55.4, 48.3 and
  56.0 dB at tt, ss_cold and ff_hot from 55.6, 48.6 and 58.2 dB.

  The start-up bench read the farther output common mode from vcm
  (cm_error_mv) as follows, on the schematic, nominal:

  .. list-table::
     :header-rows: 1

     * - Case
       - Before
       - After
     * - tt, -40 C
       -
       - 10.6 mV
     * - tt, 125 C
       -
       - 2.2 mV
     * - ss_cold, -40 C
       - 16.1 mV
       - 3.7 mV
     * - ss_cold, 125 C
       - 5.0 mV
       - 1.8 mV
     * - ff_hot, -40 C
       -
       - 11.9 mV
     * - ff_hot, 125 C
       -
       - 3.1 mV

  bias_error_pct now reads 0.8 to 1.3 % where it read under 1e-4 %. The
  bias cell's current now includes the replica's, whose input gate is vcm,
  and the bench takes its operating point with the references' sources at
  their value at time 0, where vcm is not at 0.9 V. That is the likely
  reason, which was not traced further.

  On the extracted core the bench read 3.3 mV at tt and -40 C, 1.5 mV at
  tt and 125 C and 3.7 mV at ff_hot and -40 C.

  At ss_cold and -40 C on the extracted core the bench's own operating point
  then failed gmin and source stepping and fell back to a transient one with
  the bias at -4.3 uA, so bias_error_pct read 100 %. Node sets on vbref,
  cmc1 and cmc2 (0.8 V) bring it to 213.7 uA by gmin stepping there, and
  leave it at 251.0 uA at tt and -40 C (operating point alone, extracted
  core). The whole bench at ss_cold and -40 C on the extracted core then
  read bias_error_pct 1.27 %, cm_error_mv 0.8 mV and settle_us 2.17 us.

Still open
  On the schematic at -40 C INT1's output common mode still ends 10.6 mV
  (tt) and 11.9 mV (ff_hot) above vcm, while INT2's ends within 3.3 mV,
  against the aim of 10 mV. A DC fixture with an
  ideal servo puts both within 1.1 mV at every case, so the rest is
  dynamic. At tt and -40 C, o1's common mode sat 3 mV above vcm at the end
  of phase 1 and 12.6 mV above it in phase 2, INT1's hold phase, while
  cmc1 moved by only 0.4 mV, so the offset rides on the charge of INT1's
  sense and refresh capacitors. Its source is not found yet.

  The quantizer bench reads its thresholds at the o2 common modes of the
  modulator bench, which has not been run with the replica yet, so
  threshold_error is not yet judged again.
