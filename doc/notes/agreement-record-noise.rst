Transistor records noisier than the model
=========================================

In the agreement bench at tt with mismatch, three transistor records carried
1.5 to 6.1 dB more quantization noise in 3.000 MHz +-150 kHz than the mean of
the model's 64 records, a mean of +3.49 dB against the row's 3 dB. The
nominal record read 2.1 dB less than the model.

What was ruled out
  The loop's linear equations fit every record to 0.20 to 0.26 mV rms (0.16
  to 0.23 mV with the cubic column of the note "Loop fit biased by the
  resonator's nonlinear charge"), so the integrators, the T-structure and
  the DAC follow the equations clock by clock. The DAC's levels fitted code by code deviate from a line by under
  0.3 mV, referred to the input. Giving the model the thresholds that each
  record's own decisions show moved the three figures by -0.2, -1.1 and -0.7
  dB. A model given each record's own fitted loop coefficients (the INT1 and
  INT2 equations above, with ideal thresholds) read +1.75 and +5.62 dB for
  samples 1 and 4 and -3.07 dB for the nominal record, so even the record's
  own linear equations leave most of the gap, and the records' spread about
  the model's mean (2.0 to 2.8 dB for one record) may hold most of it. The
  noisiest record (sample 4) also carries the largest offset into
  INT1, 9.6 mV a clock against 0.5 mV and 3.4 mV for the other two, but an
  offset of that size shifts J against the thresholds by about 10 mV, which
  the threshold runs above already cover.

  A copy of the model with a cubic of 0.0044 /V^2 on the T-structure's
  charge, the weight that the loop fit gives a J^3 column, refitted to the
  same test-mode ring, moved the mean of the 64 model records by -0.12 to
  +0.16 dB over the four samples, so the charge's nonlinearity does not
  close the gap either.

Status
  The cause is not found, and model_agreement stays in signoff/pending with
  these figures. The thresholds that the records' decisions show differ from
  the quantizer bench's by up to 50 mV at the inner pair even in the nominal
  record, which points at the comparators' decisions in the loop, where o2
  still settles as the strobe comes, rather than at the model.
