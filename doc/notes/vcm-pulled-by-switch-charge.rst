Mid-rail pulled by switch charge
================================

In the first whole-modulator run vcm settled 20 to 50 mV above the ladder's
midpoint of 0.9 V, and the integrators' output common mode, which the CMFB
holds at vcm, followed it.

Cause
  The vcm divider had 40 kOhm legs (20 kOhm source). The channel charge of the
  wide mid-rail switches flows into vcm every phase, and through 20 kOhm that
  average current is tens of millivolts.

Fix
  The legs are 4 kOhm of res_high_po (2 kOhm source, 100 uA from the
  reference) with 50 pF of MOS decoupling. vcm now settles to within 1 mV of
  0.9 V by the twelfth clock at tt.
