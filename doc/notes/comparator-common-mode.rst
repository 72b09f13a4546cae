Comparator thresholds moved by common mode
==========================================

With vcm 20 to 50 mV high, the quantizer read one LSB too far out on about a
third of the clocks, and the modulator lost its noise shaping (32 dB SNDR at
tt, where the ideal loop gives 52.7 dB for the same record).

Cause
  The preamplifier puts all four inputs (inp with refn, inn with refp) on one
  resistor tail. A common-mode difference between o2 and the ladder taps
  steers the tail current between the signal and reference devices, which
  moves every threshold by 1.6 to 2 mV per mV. The integrators hold o2 at
  vcm, and vcm had drifted away from the ladder's midpoint.

Fix
  vcm was made stiff (see the note on the mid-rail divider), so o2 now sits
  within about 1 mV of the ladder's midpoint at tt. The comparator itself is
  unchanged: a redesign with split pairs failed in the loop (see the note on
  the level-shifted comparator), so its common-mode sensitivity stays an open
  weakness at the corners, where the CMFB leaves the output common mode about
  25 mV off vcm.
