Phase gap too short
===================

The first phase generator left a gap of 1.23 ns between phases at tt, and its
early edges led the late ones by only 0.62 ns, against 1.5 ns and 0.7 ns.

Cause
  The delay chains were built of minimum-length inverters, which are too fast.

Fix
  The gap-delay inverters were lengthened to 0.7 um and the early-edge
  inverters to 0.56 um. The gap is 1.51 ns at tt and 1.84 ns at ss_cold, and
  the early edge leads by 0.71 ns at tt.
