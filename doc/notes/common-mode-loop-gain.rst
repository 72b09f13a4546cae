Common-mode loop gain in the hold phase
=======================================

Once the loop-gain bench judged each loop at 1 kHz before reading its
margin, pm_int1_cm and pm_int2_cm failed at every corner and temperature but
ff_hot at -40 C. The common-mode loops of the hold setups had 16.9 to
20.6 dB of gain there against the 20 dB that a loop must show, although their
margins were 93 to 101 degrees.

Cause
  The switched-capacitor sense couples the output common mode onto cmc
  through one 76 fF unit a side, and cmc carries the gates of twelve sink
  units of w=6 um and l=1 um, about 0.4 pF, so only about a third of the
  output's movement reaches the sinks. In the hold setup vg1 follows o1
  through Cf1 as well, which lowers the gain further.

Attempt
  The controlled sink units were halved in length and width (w=3 um,
  l=0.5 um a finger, same W/L), which cuts their gate capacitance by four.
  The common-mode gain at 1 kHz rose to 24.0 to 27.2 dB with margins of
  90.9 to 94.7 degrees at tt, ss_cold and ff_hot, -40 C and 125 C. But the
  shorter sinks no longer carry their share at cmc = vbn, which the
  reference's l=1 unit sets, so the outputs settled 32 mV (-40 C) and 56 mV
  (125 C) from vcm at ss_cold, against 21.5 and 0.2 mV before (start-up
  bench). The quantizer's thresholds move about 2 mV per mV of o2 common
  mode, so the change was taken back.

Still open
  A controlled sink of short length needs its own reference, a replica at
  the same length and current, for the CMFB's vbref port. That adds a bias
  branch and a port to the resonator and its layout, and is not done yet.
  pm_int1_cm and pm_int2_cm stand in signoff/pending meanwhile.
