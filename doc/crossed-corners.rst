Crossed corners
===============

The locked corners pair slow transistors with cold and fast with hot, and
carry the resistors and capacitors to the same side. Each block's shortest
bench was also run once, nominal and outside CI, at the crossings that the
specification's ranges allow:

- slow and hot: ss at 1.71 V and 125 C, resistors and capacitors high
  (``--corner ss_cold --at temp=125``);
- fast and cold: ff at 1.89 V and -40 C, resistors and capacitors low
  (``--corner ff_hot --at temp=-40``);
- fast and hot at low supply: ff at 1.71 V and 125 C
  (``--corner ff_hot --at vdd=1.71``);
- passives against transistors: ss at 1.71 V and -40 C with resistors and
  capacitors low (ss_rclow), and ff at 1.89 V and 125 C with them high
  (ff_rchigh), two corners added to a scratch copy of signoff/laoring.toml.

The runs used the circuit of commit 7ae75c5 on the schematic, before the DAC
was trimmed and before the core was drawn, with the benches of that commit:
the quantizer bench at a single common mode and the former loop-gain deck.
The start-up and loop-gain rows already run at -40 C and 125 C at every
locked corner, so slow-hot and fast-cold are covered for them in CI.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Slow, hot
     - Fast, cold
     - Fast, hot, 1.71 V
     - ss, RC low
     - ff, RC high
   * - ring, f_ring (MHz)
     - 2.9850
     - 3.0012
     - 2.9909
     - 3.0001
     - 2.9917
   * - quantizer, threshold error (LSB)
     - 0.01
     - 0.01
     - 0.01
     - 0.01
     - 0.01
   * - switches, settle_tau_count
     - 29.4
     - 42.5
     - 41.0
     - 37.2
     - 31.2
   * - switches, sampler_tau_spread (ns)
     - 0.015
     - 0.002
     - 0.005
     - 0.032
     - 0.003
   * - loop gain, lowest differential margin (deg)
     - in CI
     - in CI
     - 64.6
     - 62.8
     - 70.4
   * - loop gain, a0 at 0.35 V swing, -40 C / 125 C (dB)
     - in CI
     - in CI
     - 67.8 / 42.8
     - 68.1 / 40.3
     - 69.6 / 64.4
   * - start-up, settle_us, -40 C / 125 C
     - in CI
     - in CI
     - 1.50 / 0.99
     - 1.46 / 0.99
     - 1.67 / 1.28
   * - testmode, code and code_error
     - -4 (2.985 MHz), 0.05
     - 1 (3.00375 MHz), -0.104
     - not run
     - not run
     - not run
   * - modulator, sndr_db and code_glitches
     - 49.07 dB, 0
     - 53.20 dB, 0
     - not run
     - not run
     - not run

The test-mode and modulator runs at fast and cold did not finish within
their benches' 60 and 90 minutes: the modulator and a first test-mode run
shared the machine at low priority, and a second test-mode run at normal
priority shared it with a CI run. At slow and hot the test-mode run took
29 minutes at low priority.

The fast and cold test-mode run was therefore repeated later on the drawn
core of commit da86f1b. signoff wrote its deck (``signoff sim
signoff/laoring.toml testmode --corner ff_hot --at temp=-40``), which again
stopped at the bench's 60 minutes, and the same deck was then run to its end
with ngspice directly, single-threaded, and read with the bench's own post.
It took 3,525 s of CPU, against about 1,400 s of wall time at tt in CI, and
printed code 1 (3.00375 MHz), f_ring_acquired 3.0041 MHz, code_error -0.104
and code_glitches 0, so test_code and code_error are met there. At that
corner the ring bench alone also took 606 s of CPU against 241 s at tt and
125 C: the cold, fast devices make ngspice take many more time points. The
modulator's deck at fast and cold, run the same way at low priority beside a
CI run, was stopped after 85 minutes of CPU short of its end.

The fast and cold modulator run was repeated once the benches held their step
to 1 ns, on the drawn core of commit 45f4e3d, before the CMFB's sense track
was moved. ``signoff sim signoff/laoring.toml modulator --corner ff_hot --at
temp=-40`` ran in a scratch copy of the project whose modulator bench allowed
300 minutes, at low priority beside four other runs. It took 5,004 s of CPU
(9.65 s a clock against 3.5 s at tt) and printed sndr_db 53.20, code_glitches
0 and o2's common mode at the strobe from 876.3 to 925.7 mV, so sndr_tran is
met there. The run was not repeated on the core with the moved track.

Every run that finished printed code_glitches 0, and none stopped working. The ring at
slow and hot sat at 2.9850 MHz, on the edge of its 2.985 MHz limit, because
the OTA's gain at swing falls to about 48.6 dB at ss and 125 C (the
specification's ring row holds only at the locked corners). That case is kept
as the project row f_ring_slow_hot, which runs the ring bench at ss_cold and
125 C on the drawn core. After centring, the extracted core read 2.9856 MHz
there (ring bench, nominal). The loop-gain runs at 1.71 V and 125 C show the
gain at swing falling further, to 40.3 and 42.8 dB, with the phase margins
still above 60 degrees. No resistor or capacitor crossing failed, so none is
listed in signoff/pending.
