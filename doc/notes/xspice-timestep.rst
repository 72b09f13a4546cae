Test-mode bench five times slower than the modulator
====================================================

The test-mode bench took about 15 s of CPU a clock, against 4 s for the
modulator bench on the same circuit, and its first run at tt did not finish
in 40 minutes.

Cause
  ngspice reduces trtol to 1 once any XSPICE device is present. The bench's
  adc_bridge on the clock alone raised the time points from about 140 to 800
  a clock.

Fix
  The bench sets xtrtol to the same value as trtol. Eight clocks then take
  1,299 time points instead of 6,408.
