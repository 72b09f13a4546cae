Ring spread and growth at slow silicon and 125 C
================================================

With the f_ring row's 20 mismatch samples at ss, 1.71 V and 125 C, the ring
bench read 2.9803 to 2.9952 MHz, three samples below 2.985 MHz (samples 10,
13 and 18), and every ring grew, by 1.0011 to 1.0028 a clock
(`signoff sim signoff/laoring.toml ring --corner ss_cold --at temp=125
--samples 20` on commit 3360ecd, outside CI). The nominal ring read 2.9893
MHz there.

Cause
  The transistors set the spread, not the capacitors. For each sample, an
  operating point of the same deck printed every MIM unit of the extracted
  core, and the ratios C2/Cf2 and CT/Cf1 alone gave a ring whose spread over
  the 20 samples was 427 Hz (0.014 %), uncorrelated with the ring's own
  spread of 3,993 Hz (0.134 %, correlation 0.12). The ring instead followed
  its own decay (correlation -0.85, -6.5 kHz for each 0.001 of growth a
  clock), and the lowest samples grew the most, so the OTA's settling and
  gain at swing, which mismatch moves from sample to sample, set both. INT2's
  time constant was 7.40 ns there against the 4.5 ns of the settling budget,
  and its gain at a 0.35 V swing 48.3 dB.

Fix
  The OTA was resized for INT2's settling at slow silicon and 125 C (see the
  README's OTA headroom and gain), and the counts (Ca, Cb, Cc) were
  recentred from (39, 10, 37) to (39, 10, 36) after the resize and the
  tighter middle node had moved the ring up by about 0.8 %.

After the fix
  The same 20 samples at ss, 1.71 V and 125 C read 3.0016 to 3.0077 MHz, a
  standard deviation of 1,602 Hz (0.053 %), and every ring decayed, by
  0.99831 to 0.99916 a clock (`signoff sim signoff/laoring.toml ring
  --corner ss_cold --at temp=125 --samples 20` on commit 83348d1, outside
  CI). The capacitor ratios alone now spread the ring by 520 Hz with a
  correlation of 0.52 to the ring, and the ring no longer follows its decay
  (correlation 0.26), so the transistors' share fell from about 4,000 Hz to
  about 1,400 Hz.
