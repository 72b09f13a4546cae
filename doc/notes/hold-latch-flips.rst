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
  1 ns (``.tran`` tmax), which keeps the first step after a clock corner
  near 0.1 ns. The benches first held it to 0.5 ns. The modulator, test-mode, power and ring benches print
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

Step of 1 ns
  A 24-clock run of the ring bench's deck at tt and 125 C on the extracted
  core, run alone with ngspice on one thread, compared the maximum steps.
  The count of Newton iterations does not depend on what else the machine
  runs, so it stands beside the CPU time.

  .. list-table::
     :header-rows: 1

     * - Maximum step
       - Newton iterations
       - Time points
       - Ring, MHz
       - Decay a clock
       - code_glitches
     * - 0.5 ns
       - 24,540
       - 5,272
       - 3.006074
       - 0.998936
       - 0
     * - 1 ns
       - 19,499
       - 3,556
       - 3.006067
       - 0.998908
       - 0
     * - 2 ns
       - 16,957
       - 2,724
       - 3.006342
       - 0.998912
       - 0

  The ring moved by 0.0002 % at 1 ns and by 0.009 % at 2 ns, so the benches
  take 1 ns. The full ring bench at tt and 125 C took 226 s of analysis at
  1 ns against 310 s at 0.5 ns, run alone with ``signoff sim``. Device
  evaluation takes 76 % of the analysis time, at 4.6 Newton iterations a
  time point. Two other options, tried at 0.5 ns, moved the decay a clock
  far more than the step did, so neither is kept. With bypass=1 the load
  time fell by about a sixth, but the decay read 0.999341, and with
  chgtol=1e-13 it read 0.999220.

