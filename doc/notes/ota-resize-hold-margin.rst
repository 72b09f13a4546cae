Hold-phase margin after the OTA resize
======================================

The first resize for INT2's settling at slow and hot (56 tail units, an
input pair of 140/0.35, 41 source units of 24/1 and 13 cascode units of 22/0.5)
brought tau_int2_ns to 4.11 ns at ss, 1.71 V and 125 C, but the hold-phase
margins fell below 60 degrees when cold: INT1 55.0 and INT2 57.4 degrees at
tt and -40 C, INT1 57.7 and INT2 55.3 degrees at ss_cold (loop-gain bench,
extracted core, uncommitted).

Cause
  In the hold phase the crossover rose from about 160 MHz to 250 MHz with the
  input pair's gm, while the wider sources and cascodes loaded the folding
  node, so its pole did not move up. When cold the cascode branch carries
  only about 55 % of its hot current and the pole is lowest.

Fix
  The cascode branch went to 16 units (6 fixed sink units instead of 3), the
  PMOS cascode unit back to 16/0.5, and the source unit to 18/0.75, which
  keeps the W/L of 24/1 with three quarters of the drain. At ss_cold the
  hold-phase margins went from 57.7 and 55.3 degrees to 66.2 and 63.3
  degrees, with the sources' shorter length costing about 3 dB of gain at
  swing. The source units of 12/0.5 gave 71.6 and 68.5 degrees but 1.4 dB
  less small-signal gain at ss and 125 C, and were not taken.
