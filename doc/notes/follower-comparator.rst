Level-shifted comparator failed in the loop
===========================================

To remove the comparator's common-mode sensitivity, a second comparator was
built with each input paired to the tap at its own common mode, separate tail
sources, and PMOS followers lifting the lower pair. It met every threshold in
the quantizer bench and held within 4 mV for a 30 mV common-mode step, but in
the whole modulator at tt it decided wrongly on 8 of 27 clocks, some by more
than 0.5 V, and SNDR fell to 14.5 dB.

Cause
  The quantizer bench steps its input by 4 mV a clock, while in the loop o2
  moves by up to 1.5 V each clock. The followers, biased at 2 uA, pull their
  source up only through that current, so they still lagged the input at the
  strobe. Raising the follower current to 20 uA did not cure it in the time
  available.

Fix
  The first comparator (one resistor tail, preamplifier and StrongARM) is
  used again, and vcm was made stiff instead (see the note on the mid-rail
  divider), so the common-mode difference it sees stays near 1 mV. In a
  40-clock run at tt it then made no wrong decision in 27 clocks. The
  quantizer bench does not exercise large input steps, which is an open gap.
