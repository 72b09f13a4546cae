Ring lowered by the short controlled sinks
==========================================

Once the CMFB refreshed to the replica's vbref and 10 of the 13 sink units
became short (note on the common-mode loop gain), the ring at ss_cold fell by
about 2 to 3 kHz, and mismatch sample 10 rang at 2.9837 MHz, below the
2.985 MHz limit of f_ring (ring bench, 18 of the 20 samples, extracted core of
commit 97d25e0).

Cause
  The short sinks lower the OTA's output resistance. Its gain at 0.35 V of
  swing fell from 69.7 to 70.0 dB to 68.5 to 68.9 dB at -40 C, and the ring's
  gain term moves it down with that. The ring at ss_cold was centred with
  only 0.3 kHz to spare at its lowest sample, so the shift took that sample
  out.

Fix
  The MIM counts (Ca, Cb, Cc) went from (38, 9, 37) to (39, 10, 37), which
  raises the T-structure's coupling by about 0.23 % and the ring by about
  4 kHz. Samples 1 to 14 at ss_cold then read 2.9870 to 3.0122 MHz
  (ring bench, extracted core of commit 3e00fd3), and sample 10 moved from
  2.9837 MHz into the limits.
