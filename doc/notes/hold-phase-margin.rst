Hold-phase margin of the integrators
====================================

With no extra load, each OTA had 34 to 36 degrees of phase margin while its
integrator held.

Cause
  In the hold phase the feedback factor is about 0.8 to 0.9 into about
  0.4 pF, so the crossover moves up to the folding-node pole near 0.6 GHz,
  which the long PMOS sources needed for gain put there.

Fix
  INT1 gets 1.0 pF switched onto o1 in phase 2, after C2 has sampled it, and
  the switch's resistance adds a zero. INT2 gets a fixed 0.55 pF behind about
  500 Ohm, because a switched load on o2 would kick the quantizer at the
  strobe. The lower of the two phase setups is now 66 to 79 degrees at every
  corner at -40 C and 125 C.
