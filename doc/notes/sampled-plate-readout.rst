Sampled plate read during the switch's own kick
===============================================

The first sampler and DAC block check read the sampled bottom plates 1.45 mV
(sampler) and 3.5 mV (DAC) away from the input and the references.

Cause
  The plates were read at the 50 % crossing of ph2e, while the top-plate
  switch was turning off and its channel charge was still moving the plates.

Fix
  The check reads the plates 0.5 ns before ph2e starts to fall. The error is
  then below 1 uV at tt and ss_cold, so the circuit was right and the readout
  was wrong.
