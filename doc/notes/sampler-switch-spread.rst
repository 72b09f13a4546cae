Sampler switch spread set by the NMOS
=====================================

At ss_cold the input transmission gate's on-resistance changed by about
240 Ohm over 0.62 to 1.18 V with a 10 um NMOS, whatever the PMOS width from
35 to 80 um. That is four times the 80 Ohm that keeps the sampler's time
constant within 0.05 ns over a -3 dBFS swing.

Cause
  At the top of the swing the NMOS is the weaker device and sets the spread,
  so widening the PMOS alone could not flatten the curve.

Fix
  Both devices were widened, to 40 um (NMOS) and 140 um (PMOS) at 0.35 um.
  The spread of the time constant is 0.042 ns at ss_cold (switches bench).
