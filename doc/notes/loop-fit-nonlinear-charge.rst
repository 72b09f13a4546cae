Loop fit biased by the resonator's nonlinear charge
===================================================

Failure
  In the CI run of b5ea442 the project row model_ring missed at two of its
  four samples: the model's ring lay +0.069, +0.020, +0.020 and +0.051 %
  above the resonance that measure::fit_loop found in each transistor record.
  The linear fit gave INT1 a pole g of 1.00026, 0.99999, 0.99955 and 1.00070,
  above 1 where it missed, while the same equations fitted to the 10 clocks of
  each sample's test-mode loop run gave 0.99911 to 0.99982.

Runs (outside CI)
  - The ring does not move that far with its level. Sample 1's loop deck,
    run with signoff's ngspice start-up file, rang at 3.011578 MHz with the
    3-LSB kick (J 0.55 V at the strobes), 3.012192 MHz (+0.020 %) when
    started at J = 0.2 V with no kick, and 3.010890 MHz (-0.023 %) with kicks
    in clocks 1 and 2 (0.79 V peak, 1.1 V steps between strobes).
  - The linear fit is fragile. Adding the DAC code of a neighbouring clock as
    a further column, with a weight under 0.0006, moved sample 1's resonance
    by -0.03 to -0.06 %.
  - A column J[n-1]^3 in INT1's equation took it up. On the four samples it
    weighed 0.0043 to 0.0047 /V^2 (the same on each, so not noise), cut the
    loop residual from 0.26, 0.23, 0.20 and 0.23 mV to 0.225, 0.196, 0.160
    and 0.189 mV, brought g to 1.00021, 0.99995, 0.99945 and 0.99943, and
    moved the model's ring against the record to +0.003, -0.024, -0.025 and
    +0.017 % (read_record rerun on the CI records of b5ea442).
  - Records that did not take part in the choice, CI's nominal modulator
    records of b5ea442 against the test-mode ring of the model bench at the
    same corner (tt from that CI run, ss_cold and ff_hot from `signoff sim`
    of the model bench on 77573e0): the linear fit gave +0.031, +0.065 and
    +0.004 %, the fit with the cubic +0.004, +0.047 and -0.018 %.

Cause
  The T-structure's charge into INT1 is not linear in J, and part of it
  follows the size of each step rather than J. Left out of the fit, that part
  projects onto the I1, J and DAC columns, which are strongly correlated
  because the code is J quantized, and moves g and d, so the resonance read
  from them. The cubic column is a proxy, not the mechanism: a pure cubic of
  the sampled J of 0.0045 /V^2 would raise the 0.2 V ring by 0.078 %, where
  it rose by 0.020 %, and would leave the two-kick ring, whose strobes see the
  same J, unmoved, where it fell by 0.023 %.

Fix
  measure::fit_loop fits the cubic column and reads the resonance at the
  record's own level, from the coupling d + h E[J^4]/E[J^2], the
  least-squares line through the fitted charge over the record's J. A test on
  a synthetic loop with a known cubic checks the coupling, the cubic and the
  resonance.

Still open
  The model takes the resonator's charge as linear. In a copy of the model
  with a cubic on the T-structure's charge, refitted to the same test-mode
  ring, a term of 0.0012 /V^2 (the size that the 0.2 V ring implies) took the
  ±25 kHz SNDR of sample 1's parameters from 71.2 to 69.0 dB and the SFDR to
  75.2 dBc, with the third harmonic aliased to 2.98517 MHz, 14.8 kHz below
  the band's centre; a term of 0.0044 /V^2 took it to 62.4 dB. That term
  moved the mean of the agreement's 64 model records in 3.000 MHz ±150 kHz by
  -0.12 to +0.16 dB over the four samples, so it does not explain the
  agreement's gap.
  The item stands in signoff/pending as resonator_charge_cubic.

On the redrawn core
  With the resized OTA and the counts (39, 10, 36) the four agreement
  records sit on the other side: the model's ring lies -0.0565, -0.0376,
  -0.0196 and -0.0474 % from the records' resonance (`signoff sim
  signoff/laoring.toml agreement --corner tt` on commit 83348d1, outside
  CI), one sample past the row's 0.05 %. Halves of each record agree to
  0.015 to 0.03 %. Against the 10 clocks of each loop run, the records'
  coupling from J into INT1 at their own level is 0.06 to 0.13 % stronger
  (-1.0056 to -1.0076 against -1.0054 to -1.0062), and the cubic's share of
  that, from the records' lower E[J^4]/E[J^2], is about 0.02 %. INT1's pole
  moves by -0.0006 to +0.0009 and INT2's coefficients by under 0.05 %. The
  model_ring row stays open with these figures.
