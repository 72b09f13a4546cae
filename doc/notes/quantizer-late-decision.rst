Quantizer bench reading a decision after its capture
====================================================

Failure
  In the CI run of commit 4b63346 one of the quantizer bench's 120 runs (tt,
  sample 33) gave no value. The bench's own check found that one input step
  did not follow the held decision, so threshold_error could not be read and
  signoff/laoring.toml ended in SIGNOFF FAIL.

Cause
  The run was repeated from its folder with the hold nodes saved. In the
  window of threshold 8 at the low common mode, clock 71, the input sat so
  close to the threshold that the latch stayed metastable through the whole
  of phase 1 and resolved high as the clock fell, 40 ns after its strobe.
  The hold capacitor follows the decision only while the clock is high, so it
  held 0 and the search stepped up. The bench read decisions from 0.40 to 0.55
  of the period, past the clock's fall at about 0.50, took the late 1 and
  found the step going the wrong way. The new o2 common modes of the redrawn
  core put this input there; the runs of earlier commits did not meet it.

Fix
  Decisions are read from 0.35 to 0.47 of the period, before the clock falls,
  where the hold capacitors still follow them. The same run then read
  threshold_error 0.1125 LSB with no stray step, and the bench's 120 runs
  were repeated outside CI on commit d1872c1 (README, "Results").
