StrongARM kickback on the integrator output
===========================================

The first comparator had its two input pairs inside the StrongARM latch, as
the plan drew it. At the strobe the channel charge of eight input pairs pulled
o2p down by 210 mV, and the thresholds spread to about twice their ideal
values.

Cause
  A StrongARM's input pair switches from off to full current at the strobe,
  and its gate charge comes from o2, which the second integrator holds with
  only its hold-phase bandwidth.

Fix
  The two input pairs now form a static LVT preamplifier with resistor loads
  (gain about 4) ahead of the latch. The kick on o2 fell to about 10 mV
  common mode and 1.5 mV differential, and the ladder taps carry 0.8 pF of MOS
  decoupling each (47 mV of tap kickback without it, 8 mV with it).
