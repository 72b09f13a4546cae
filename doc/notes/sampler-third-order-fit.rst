Sampler third-order term not resolved by its block run
======================================================

The model bench read sndr_model as low as 62.5 dB at tt (sample 15) and
63.8 dB at ss_cold (sample 6), each with an in-band third harmonic. The
harmonic came from the sampler's third-order term h3, up to -0.0084 /V^2,
which the model took from a 24-clock block run of the sampler against an
ideal integrator.

Cause
  The fit cannot tell a cube from its own residual. Repeated on the tt seed of
  sample 15 with 48 clocks, it read -0.0045 /V^2 at 0.566 V, -0.0003 /V^2 at
  0.8 V and +0.0049 /V^2 at 0.4 V, where a real cube reads the same at every
  level. The residual of each clock's charge, 0.1 to 0.6 mV referred to the
  input, is not white, so the fit's own standard error understated the spread.
  An ideal source first used as the virtual ground also rang at the
  simulator's step, which made the charge unreadable until the ideal
  integrator replaced it.

Fix
  The model takes h3 as zero, and the model bench prints the fit and its
  standard error beside it. With h3 at zero the 60 samples read 69.96 to
  73.82 dB. signoff/pending holds the term open until a block run resolves it.
