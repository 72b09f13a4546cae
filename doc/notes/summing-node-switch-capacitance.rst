Switch capacitance on the second summing node
=============================================

The second integrator's closed-loop time constant was 5.2 to 5.5 ns against
4.5 ns.

Cause
  80 um LVT switches put about 0.53 pF of channel and junction capacitance on
  vg2, which lowered the feedback factor to 0.25.

Fix
  The switch widths were halved (Ca 40 um, C2 and Cc 20 um) and the first
  1 pF hold load on o2 was replaced by the resistor and capacitor load.
  tau_int2 is 4.2 ns at tt and 3.4 to 3.6 ns at ff_hot, but still 4.65 to
  5.1 ns at ss_cold.
