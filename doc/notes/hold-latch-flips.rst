Hold latches flipping between strobes
=====================================

The first whole-modulator sign-off read 15.1 dB at tt, 27.5 dB at ss_cold and
12.3 dB at ff_hot, with bursts of full-scale codes, although the loop's
coefficients were within 0.5 % of the plan.

Cause
  The loop benches ran the trapezoidal method at trtol=20 with the default
  maximum step, a quarter of the clock period. After a source corner ngspice
  takes a first step of a tenth of the step before it, so the first step
  after the clock's rising edge was long. In that step the comparators' SR
  hold latches changed state while the StrongARMs were still in reset and
  phase 2 was still high. The DAC's reference gates follow q during phase 2,
  so the DAC sampled the changed code and INT1 took a wrong step. The circuit
  was not at fault, but it does let a late change of q reach the DAC, so the
  simulation has to show that q is stable through phase 2.

Fix
  Every transient bench with the clocked switches holds its maximum step to
  0.5 ns (``.tran`` tmax), which keeps the first step after a clock corner
  near 0.05 ns. The modulator, test-mode, power and ring benches print
  code_glitches, the number of quantizer output changes while phase 2 is
  high, and project rows hold it at 0 at every corner. The count starts when
  phase 2 first falls, because the hold latches can leave the operating point
  at mid-rail and settle in the first phase 2, as two ss_cold samples of the
  ring bench did about 2 ns into the run. The test-mode bench keeps xtrtol
  equal to trtol.

  The quantizer bench keeps its 4 ns step and the default trtol. Its strobe
  is the clock source's own edge, so no hold latch waits through a clock
  corner, and its eight thresholds read the same to the millivolt with and
  without the 0.5 ns step at tt, ss_cold and ff_hot (nominal runs). The short
  step raised its CPU time from 31 s to 81 s a run at tt, which its 120 runs
  cannot afford in CI. A trial at trtol=20 there moved the thresholds by up
  to 43 mV, so that bench keeps the default trtol as well.

Measured effect
  Runs of the modulator bench with ``signoff sim`` at one corner each, with
  the integrators' outputs, vg1 and the input saved as well, and a
  least-squares fit of the loop's difference equations to the strobed
  states (INT1's step against the input, J and the delayed code, INT2's
  step against INT1):

  .. list-table::
     :header-rows: 1

     * - Setting, corner
       - code_glitches
       - INT1 fit error, rms and worst
       - Largest J
       - SNDR
       - CPU a clock
     * - default step, tt
       - 197
       - 84 mV, 728 mV
       - 1.69 V
       - 15.1 dB
       - 3.6 s
     * - 0.5 ns, tt
       - 0
       - 0.6 mV, 2.0 mV
       - 0.68 V
       - 50.8 dB
       - 4.8 s
     * - 0.5 ns, ss_cold
       - 0
       - 0.8 mV, 2.3 mV
       - 0.75 V
       - 47.7 dB
       - 5.0 s
     * - 0.5 ns, ff_hot
       - 0
       - 0.7 mV, 1.6 mV
       - 0.65 V
       - 51.0 dB
       - 4.9 s

  The fitted coefficients at the short step are 0.499 for the input, -1.009
  for J, 98 mV a code for the DAC and 1.996 for INT2, against 0.5, -1,
  100 mV and 2 in the plan. CPU times were taken with four to eight runs
  sharing the 8 cores. The test-mode bench read no glitch at any corner
  (codes 0, -2 and -2), the power bench none at tt, and the ring bench none
  at tt, where its ring moved from 3.0006 to 2.9987 MHz with the short step.
