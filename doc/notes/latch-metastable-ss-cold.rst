Slow latch at ss_cold
=====================

With 0.5 um latch devices the StrongARM hung near 0.65 V for about 8 ns at
ss_cold, and with large time steps the trapezoidal method could flip the sign
of the small growing difference.

Cause
  Long latch devices lower the regeneration gm/C, and at -40 C with 1.71 V the
  latch starts from very little overdrive.

Fix
  The latch devices are minimum length (0.15 um). At ss_cold a decision at
  1 uV of overdrive takes 0.81 ns.
