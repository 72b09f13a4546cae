Hold latch loading the StrongARM outputs
========================================

The NAND hold latch after the StrongARM gave about 15 mV of offset that
followed the previous decision, like hysteresis.

Cause
  The latch loaded the StrongARM's outputs with gate capacitance that depended
  on the state it held.

Fix
  The bottom NMOS of each NAND stack is driven from the StrongARM outputs, so
  both outputs see the same load whatever is held. The residual is under 1 mV.
