Comparator thresholds moved by common mode
==========================================

With vcm 20 to 50 mV high, the quantizer read one LSB too far out on about a
third of the clocks, and the modulator lost its noise shaping (32 dB SNDR at
tt, where the ideal loop gives 52.7 dB for the same record).

Cause
  The preamplifier put all four inputs (inp with refn, inn with refp) on one
  resistor tail. A common-mode difference between o2 and the ladder taps
  steered the tail current between the signal and reference devices, which
  moved every threshold by 1.6 to 2 mV per mV.

Fix
  Each input is now paired with the tap at its own common mode (inp with refp,
  inn with refn), each pair has its own NMOS tail source, and matched PMOS
  followers lift the lower pair's gates for headroom at ss_cold. A common-mode
  difference of 30 mV now moves no threshold by more than the 4 mV step of the
  quantizer bench at any corner, and 50 mV moves the preamplifier's
  thresholds by at most 3.7 mV in a DC check. The comparator gained two bias
  ports (vbn, vbp), made by a small branch inside the quantizer.
