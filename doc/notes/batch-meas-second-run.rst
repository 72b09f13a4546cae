Power bench simulated twice
===========================

Once the power bench had a control block to write its waveforms, ngspice ran
its 80-clock transient twice, so the run took twice as long.

Cause
  In batch mode ngspice runs a deck's analyses again after its control block
  when the deck also holds ``.meas`` lines. A deck with a control block and no
  ``.meas`` line runs once.

Fix
  The power bench takes its averages with ``meas`` commands inside the control
  block and prints the figures with ``echo``.
