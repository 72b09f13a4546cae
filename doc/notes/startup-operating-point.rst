Start-up reference lost at ss_cold and -40 C
============================================

In the CI run of commit 012eeec the start-up bench at ss_cold and -40 C
printed no settle_us and a bias error of 4059.5 %, so the rows startup and
startup_bias failed there, although the bias had started: its current ended
at 63.2 uA.

Cause
  The bench compares the end of the record with an operating point of the
  same deck, led to the running bias by node sets on ng and pg. With the
  drawn core in the deck, gmin and source stepping both failed at that
  corner, ngspice fell back to a transient operating point, and the bias sat
  at 1.52 uA there. The node set of pg, 0.55 V, is also far from its running
  value at 1.71 V.

Fix
  The node sets now also hold the start-up node at 0 V and the core's
  resistor at 0.075 V, its drop at 15 uA, and set pg to vdd less 0.8 V. The
  operating point then converged by gmin stepping to 63.2 uA, and the bench
  read a bias error of 7e-6 % and settle_us 2.17 us at ss_cold and -40 C. At
  ss_cold and 125 C, and at tt and ff_hot at -40 C and 125 C, the rows held
  (bias errors under 1e-4 %, settle_us 1.03 to 1.81 us), and with the start-up
  device deleted the bias error read 99.996 and 99.991 % at tt, so the
  planted fault is still caught (start-up bench, nominal, drawn core).
