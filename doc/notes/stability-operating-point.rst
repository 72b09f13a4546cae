Stability bench operating point at -40 C
========================================

The stability bench's operating point failed at -40 C after both gmin and
source stepping.

Cause
  The integrators' outputs, summing nodes and common-mode control nodes have
  no DC path that fixes them quickly from an all-zero start.

Fix
  The bench sets .nodeset on those nodes. The differential probes also had to
  be driven 180 degrees apart; driven in phase they injected common mode and
  the loop gain had no crossing.
