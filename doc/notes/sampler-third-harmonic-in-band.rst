Sampler third harmonic folded into the band
===========================================

Failure
  The README's results called sndr_model and sndr_model_typical met, at 70.18
  to 73.71 dB in the CI run of commit 4b63346. Those figures come from a
  model that takes the sampler's third-order term h3 as zero and the
  T-structure's charge as linear. With h3 as the sampler's block run fitted
  it, the model bench read 62.5 dB at tt, sample 15 (the note "Sampler
  third-order term not resolved by its block run"). With 0.0044 /V^2 of
  charge cubic, a copy of the model read 62.4 dB (the note "Loop fit biased
  by the resonator's nonlinear charge"). Both are below the specification's
  64 dB.

Cause
  A tone at fs/4 + d puts its third harmonic at fs/4 - 3d, which lies inside
  3.000 MHz +-25 kHz whenever d is within 8.3 kHz. Distortion at the input
  is not shaped by the loop. The model bench's tone lies 27 bins (4.94 kHz)
  above fs/4, so its harmonic falls 14.8 kHz below 3 MHz, in the band.

  The sampler's input transmission gate carries a channel charge that moves
  with the signal, because each device nears cut-off at one end of the
  swing, and the 1.5 kOhm feed must supply it while C1 tracks. The
  ``switches`` bench takes the sampler's time constant from the switches' DC
  on-resistance, the source and C1, and leaves that charge out. Its
  sampler_tau_spread (0.042 ns at most, against 0.05 ns) therefore does not
  bound this distortion, although the design review counted case S1 as
  covered by it.

Fix
  None yet. The README's results give both rows as open, and
  signoff/pending lists the row under sndr_model, beside sampler_h3 and
  resonator_charge_cubic. signoff reads the row as met on the model as
  built, and it fails a pending row under which nothing fails, so the row
  cannot stand under signoff's own key.

Not run
  No run of this project reads the sampler's third harmonic on transistors
  apart from its tone. The block run that feeds the model drives the
  sampler through 1.5 kOhm a side, without the coil, for 24 clocks, too few
  to part the harmonic from its 3.0703125 MHz tone, 281 kHz away. The size of
  the harmonic and the mechanism above therefore rest on the model's fitted
  term and on reading the bench, not on a transistor measurement. A tone
  whose harmonic folds outside the band was not run through the model.
