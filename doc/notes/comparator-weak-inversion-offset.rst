Comparator offset in weak inversion
===================================

At 8 um2 input devices the preamplifier's offset sigma was 5.6 to 6.2 mV,
most of the 9 mV budget.

Cause
  At each threshold the device at the lower gate voltage of each side is
  nearly off, so the offset is 2 sqrt(2) sigma(Vth) at every threshold rather
  than the usual sqrt(2) sigma(Vth).

Fix
  The input devices are 15 um2 (w = 20 um, l = 0.75 um). The preamplifier
  alone measured 4.6 mV sigma at the outer thresholds in 30 draws.
