Design review
=============

The plan was reviewed twice before circuit work by reviewers who had only the
specification and the plan. The first review found R1 to R9 and the second S1
to S3. Every case of those two reviews was worked by hand or with small
ideal-loop models. The first whole circuit was then reviewed by reading its
cells, benches and measurement code and by running the modulator with more
nodes saved, which found CR1 to CR17. The drawn core and the revised plan were
reviewed in the same way, which found CR18 to CR28. Each case names the test
or run that now covers it, or says that it is still open. Figures come from the runs named
in the last column, listed with their results in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold (1.71 V, -40 C) a regular-threshold switch passing 0.9 V is
       nearly off, so C1, Ca and the DAC units do not settle in a 36 ns phase.
     - high
     - Every switch that passes a mid-rail voltage is a transmission gate of
       LVT devices, sized for 8 time constants at ss_cold over 0.5 to 1.3 V.
       The OTA input pair is LVT.
     - ``switches`` bench: the sampler's input path reads 60, 118 and 53 Ohm
       at tt, ss_cold and ff_hot, the DAC's reference switches at most
       2.4 kOhm, and the slowest path settles in 28 time constants at
       ss_cold (row switch_settling). The resonator's own switches are not in
       that bench yet; they are sized by hand for 8 time constants at ss_cold.
       ``ring`` and ``modulator`` at ss_cold.
   * - R2
     - With Cf2 = 2 U each femtofarad from vg2 to o2 moves the ring by -0.42 %,
       so 1.2 fF of switch overlap uses the whole f_ring window.
     - high
     - Cf2 = 8 U and C2 = 16 U (-0.1 % per fF). Strays on vg1, vg2 and M are
       estimated in the schematics. Cb is centred on the extracted ring once
       the core is drawn.
     - ``ring`` bench with estimated wire loads (f_ring, 20 samples a corner).
       With Ca, Cb, Cc = 37, 11, 37 U the samples lie in 2.993 to 3.001 MHz
       at tt, 2.987 to 2.999 MHz at ff_hot, but two ss_cold samples miss (open).
   * - R3
     - The CI budget left out the planted faults and the analog configuration,
       and a modulator clock can cost far more CPU than planned.
     - high
     - Three corners, every long bench with its ``minutes``, the model fault
       aimed at a short row, and the modulator's CPU time per clock measured.
     - ``modulator`` prints cpu_s_per_clock (5.5 to 6.2 s in CI with the
       0.5 ns maximum step, so a 545-clock run takes about 55 minutes); the
       README lists each bench's time and CI prints each configuration's
       time.
   * - R4
     - One 512-clock record leaves 8 to 10 noise bins, so two equal loops can
       differ by more than 3 dB in in-band noise.
     - high
     - The agreement bench averages four transistor records against 64 model
       records, and the model takes the measured thresholds.
     - The agreement bench (model_agreement, the mean of four samples at
       tt). The model takes ideal thresholds, and the README gives the bias
       that this leaves. Open: the CI run of b5ea442 read +3.94 dB.
   * - R5
     - Sized from INT1's feedback factor, INT2 settles in 6 time constants,
       which shifts the ring by -0.21 % and lets the test-mode ring grow.
     - medium
     - Each integrator is held to a closed-loop tau of at most 4.5 ns with its
       own beta and load; the ota is sized for INT2.
     - ``stability`` prints tau_int1_ns (2.4 to 3.7 ns) and tau_int2_ns
       (3.4 to 4.4 ns, but 4.65 to 5.1 ns at ss_cold, still open); ``ring``
       prints decay_per_clock (about 0.9994).
   * - R6
     - In its hold phase each OTA sees beta near 0.9 and a light load, so the
       crossover rises and the phase margin falls to 38 to 49 degrees.
     - medium
     - The stability bench breaks each loop in both phase setups and reports
       the lower margin; the ota is designed for it.
     - ``stability`` rows pm_int1_dm, pm_int1_cm, pm_int2_dm, pm_int2_cm at
       every corner at -40 C and 125 C. The hold setup is the lower one in
       every case; INT1 gets a 1 pF load switched on while it holds, INT2 a
       fixed 0.55 pF behind 500 Ohm. The lowest margin is 66.0 degrees.
   * - R7
     - Demodulating with I + jQ from (1, 0, -1, 0) and (0, 1, 0, -1) mirrors the
       estimate, and the symmetric test_code window does not see it.
     - medium
     - The logic demodulates by 1, -j, -1, j.
     - ``logic`` bench: rings at +2 % and -3 % must read +16 and -24.
   * - R8
     - With 320 threshold draws a corner, the worst draw is 3.8 sigma, not 3
       sigma, so a 10 mV offset breaks the 0.25 LSB row.
     - medium
     - The comparator offset is held to sigma of at most 9 mV.
     - ``quantizer`` prints offset_sigma_mv, an estimate from the eight
       comparators of one sample (at most 7.5 mV in 120 samples on the
       former 4 mV levels, now coarse on 20 mV levels); row
       threshold_error with 40 samples a corner (0.07 LSB worst with o2 at
       the ladder's midpoint, see CR8 for the loop's common modes).
   * - R9
     - Noise sampled on C2 reaches the output with a power gain of 8, which
       the noise budget left out.
     - low
     - C2 = 16 U; the model injects kT/C at C1, Cd, C2 and the T-structure.
     - The model's noise terms noise_in_v, noise_c2_v, noise_t_v and
       noise_ota1_v, noise_ota2_v, printed by the model bench, and the
       README's noise budget.
   * - S1
     - C1 tracks a moving input, so a switch resistance that changes with the
       signal gives third-order distortion. At ss_cold a 1 ns change of tau
       over the swing gives -46 dBc, which folds into the 25 kHz band for a
       tone near 3.005 MHz and is not shaped by the loop. No locked row sees
       it.
     - high
     - The sampler's input switch is sized so that its time constant changes
       by at most 0.05 ns over a -3 dBFS swing at every corner. The model is
       to take the sampler's third-order error from a block run.
     - Open. The ``switches`` bench's time constant leaves out the input
       switch's own charge through the 1.5 kOhm feed, so sampler_tau_spread
       does not bound this distortion. signoff/pending lists sndr_model and
       sampler_h3.
   * - S2
     - A conversion that has not finished, or a ring that never started,
       leaves the code at 0, which reads as exactly 3.000 MHz.
     - high
     - The logic has a valid output, set only when the conversion is done
       and the ring is larger than about 0.8 LSB. The testmode bench reads no
       frequency without it.
     - ``logic`` bench (no ring and a small ring leave valid low, and no code
       is valid before 273 clocks); ``testmode`` bench.
   * - S3
     - The loop is odd-symmetric, so agreement records at 0 and 180 degrees,
       and at 90 and 270 degrees, carry the same noise, and four records hold
       only two results.
     - medium
     - The agreement bench takes its four records at tone phases of 0, 22.5,
       45 and 67.5 degrees and spreads the model records over the same
       quadrant.
     - The agreement bench takes the phase from the sample's seed and runs
       its 64 model records over the same quadrant.
   * - CR1
     - With the trapezoidal method at trtol=20 and the default maximum step,
       the comparators' hold latches flipped in the first time step after the
       clock's rising edge while phase 2 was still high, and the DAC took the
       changed code. At tt 48 of 258 clocks flipped, the loop overloaded and
       the record read 15.1 dB.
     - high
     - Every transient bench with the clocked switches holds its maximum step
       to 1 ns (0.5 ns at first). Each loop bench counts the quantizer output changes while
       phase 2 is high, and a project row holds that count at 0 at every
       corner. The quantizer bench keeps its 4 ns step, because its strobe is
       the clock source's own edge and its thresholds read the same with the
       short step at every corner.
     - Rows code_glitches (modulator), code_glitches_testmode,
       code_glitches_power and code_glitches_ring (20 samples a corner). The
       note on hold-latch flips gives the runs with and without the short
       step.
   * - CR2
     - The loop-gain bench loads INT2 with 50 fF, a tenth of the quantizer's
       0.5 pF, and copies the resonator by hand.
     - high
     - Load INT2 with the quantizer cell and break the loop in the
       resonator's own netlist.
     - The loop-gain bench is the command benches/stability.tcl, which opens
       the loops at the gates in the netlist that signoff gives it and loads
       o2 with the quantizer cell. At tt, ss_cold and ff_hot at -40 C and
       125 C the differential margins read 67.9 to 78.8 degrees (INT1) and
       69.1 to 76.0 degrees (INT2) on the schematic. A flat copy of the
       schematic, named as an extraction is, gave the same figures at tt and
       -40 C. The bench takes each differential return as half the difference
       of the two sides, because the drawn core is not exactly symmetric and
       one side alone read 27 dB of loop gain where the difference read
       57 dB. On the extracted core the differential margins read 71.4 to
       78.7 degrees, and pm_int2_dm_core in signoff/resonator.toml 73.5 to
       78.6 degrees.
   * - CR3
     - A common-mode loop of inverted sign would read a margin near 270
       degrees and pass.
     - high
     - Refuse a loop whose gain at 1 kHz is not positive and above 20 dB.
     - The bench refuses such a loop with a margin of 0 and prints each
       loop's gain at 1 kHz (loop_gain_*_1k_db). The common-mode loops of the
       hold setups read 16.9 to 20.6 dB there, so pm_int1_cm and pm_int2_cm
       miss at every corner and temperature except ff_hot at -40 C (and
       pm_int2_cm at tt and -40 C). In the hold setup vg1 follows o1 through
       Cf1, and 20 pF from vg1 to vcm raised INT1's common-mode loop gain at
       tt and -40 C from 20.0 to 40.9 dB. Shorter controlled sinks raised
       the gain to 24.0 to 27.2 dB but moved the output common mode by up to
       56 mV while cmc was refreshed to vbn. The CMFB now refreshes to
       vbref, which a replica of one OTA half in the bias cell makes, and 10
       of the 13 sink units, at l=0.35 um, are under its control. On the
       extracted core the hold setups' common-mode loops then read 25.1 to
       30.8 dB at 1 kHz, with margins of 86.3 to 90.4 degrees, at tt, ss_cold
       and ff_hot at -40 C and 125 C (note on the common-mode loop gain).
       The shorter sinks lowered the ring at ss_cold by 2 to 3 kHz, so the
       core was recentred on (Ca, Cb, Cc) = (39, 10, 37) (note on the ring
       lowered by the short sinks).
   * - CR4
     - The start-up bench passes a bias that never starts, because it only
       asks when each trace stops moving.
     - high
     - Fail unless the bias current ends within 20 % of its operating point
       and both output common modes near vcm.
     - The start-up bench takes the bias current from an operating point of
       the same deck and prints bias_error_pct and cm_error_mv, which the
       project rows startup_bias and startup_common_mode hold. They read at
       most 0.0004 % and 23.4 mV at tt, ss_cold and ff_hot at -40 C and 125 C.
       With the start-up device deleted the bias stayed dead at tt and -40 C
       (99.998 %), while both common modes still ended within 20.2 mV of vcm.
       In the CI run of commit 012eeec, on the drawn core, the bench's own
       operating point at ss_cold and -40 C fell back to a transient one at
       1.5 uA and the row failed; more node sets fixed it (note on the
       start-up reference).
   * - CR5
     - A stuck, halved or mirrored test-mode code still lands inside the
       1 % window, because the ring sits within 3 codes of zero.
     - medium
     - Fit the ring from J in the same run and hold the code within one LSB
       of it.
     - Row code_error on the ``testmode`` bench: its post fits the ring from
       J over the logic's 256 acquisition clocks and prints the code less the
       code of that frequency. At tt the logic read code 0 and J rang at
       2.9986 MHz, so code_error was 0.364.
   * - CR6
     - The logic bench ignores unknown values after reset and never checks the
       widths of int_rst and kick.
     - medium
     - Four-state comparisons, width checks and a reset during acquisition.
     - ``logic`` bench: every output is compared with ``!==``, int_rst must
       last 8 clocks and kick 1 in every sequence, and a reset 100 clocks
       into an acquisition must leave known reset values and a working next
       sequence. Copies of the logic with test_en reset to X, one reset clock
       or a two-clock kick gave 3, 11 and 10 mismatches.
   * - CR7
     - The measurement tests do not pin the band edges, and the modulator's
       post takes any in-band bin as the tone.
     - medium
     - Tones at the edge bins, and a post that fails unless the tone is at
       bin 131 within 0.5 dB of -3 dBFS.
     - Tests sndr_band_inside, sndr_band_low_edge, sndr_band_high_edge,
       sndr_band_outside and sndr_band_width put tones at bins 120, 121, 135
       and 136 with known effect. Copies of the package with the upper edge
       moved by +1 or -2 bins, or the lower edge by -1, failed 3, 2 and 4
       tests. The modulator's post calls measure::check_tone before it prints
       sndr_db (tests tone_accepted, tone_wrong_bin, tone_wrong_level).
   * - CR8
     - The threshold bench holds o2 at the ladder's midpoint and steps only
       upwards, while the thresholds move 1.6 to 2 mV per mV of common mode.
     - medium
     - Measure each threshold at the loop's common-mode extremes on rising and
       falling staircases.
     - The quantizer bench does so, on six levels a staircase (10, 30 and
       50 mV either side of each ideal threshold). Three comparator attempts
       are recorded in the note on the comparator's common mode, and none
       was kept. The modulator bench prints o2's common mode at the strobe,
       which in the CI run of 95ecc80 spanned 882 to 934 mV and followed J at
       about -28 mV/V. That tilt came from the drawn CMFB, whose sense node
       ran beside outp (note "Output common mode tilted by the sense node's
       track"). With the track moved, the modulator bench reads 898.3 to
       911.4 mV over the three corners, and at those common modes the
       quantizer bench reads at most 0.2 LSB at tt and ff_hot and 0.1 LSB
       at ss_cold over 40 mismatch runs a corner, so threshold_error is met.
   * - CR9
     - Slow-hot and fast-cold crossings are never simulated.
     - medium
     - Run each block's shortest bench once at the crossed corners.
     - Run once outside CI at slow-hot, fast-cold, fast-hot at 1.71 V and
       the two resistor and capacitor crossings, and recorded in "Crossed
       corners". Nothing stopped working. The ring at slow and hot read
       2.9850 MHz, on its limit, and is kept as the project row
       f_ring_slow_hot. The test-mode and modulator runs at fast and cold
       were run to their ends later (code 1, code_error -0.104 on the core of
       da86f1b; 53.20 dB and no code glitch on the core of 45f4e3d).
   * - CR10
     - The OTA's gain at swing is 48.6 to 55.6 dB, not 70 dB, so the ring's
       gain term reaches -1 % and spreads over corners.
     - medium
     - Raise the gain, or carry the measured gain into the model and show the
       cost.
     - Open. The gain at swing reaches 69.7 to 70.0 dB at -40 C at every
       corner but falls to 48.6 to 58.2 dB at 125 C. Which device leaves
       saturation there is not yet traced. Its cost was measured on the ring
       bench (extracted core of da86f1b, nominal): from -40 C to 125 C the
       ring falls 0.21 % at tt (3.0078 to 3.0015 MHz), 0.33 % at ss (2.9956
       to 2.9856 MHz) and 0.23 % at ff (3.0033 to 2.9964 MHz), each inside
       f_ring's limits. The shortfall stands in signoff/pending as ota_gain
       with that cost.
   * - CR11
     - INT2 settles in 4.65 to 5.1 ns at ss_cold against 4.5 ns, before its
       real load is counted.
     - medium
     - Re-measure with the quantizer load and resize.
     - Re-measured with the quantizer cell on o2: tau_int2 reads 3.80 to
       5.66 ns on the schematic and 5.05 to 7.40 ns on the extracted core,
       above 4.5 ns everywhere but ff_hot on the schematic. The resize is
       open and stands in signoff/pending as int2_settling.
   * - CR12
     - Correct numerics cost up to 5.9 s a modulator clock, and 474 of the
       loop's 778 MOSFETs sit in the DAC's gating logic and the quantizer.
     - high
     - Measure every bench's CPU time at the corrected settings and remove
       devices that do no work.
     - Open. The short maximum step of CR1 keeps the trapezoidal method at
       trtol=20, whose cost the README's bench table gives. The DAC's four
       gates a unit were replaced by a phase 2 device in series with each
       reference switch, which takes the DAC from 262 to 166 MOSFETs. A
       64-clock modulator run at tt fell from 4.26 to 4.14 s a clock with
       both runs sharing the machine, and the whole record read 51.9 dB and
       no code glitch at 4.56 s a clock on a loaded machine. Idle devices
       cost little: device evaluation takes about 77 % of the CPU time, and
       167 of the 223 time points a clock come from the 0.5 ns maximum step.
       The quantizer holds no device without work and is unchanged. A 1 ns
       maximum step gave 177 time points a clock on the extracted core,
       against 223 at 0.5 ns on the schematic, and read
       48.6, 54.8 and 51.4 dB with no code glitch at tt, ss_cold and ff_hot on
       the extracted core, but its CPU time on a loaded machine (4.8 to 4.9 s
       a clock) showed no clear saving at first. Counted in Newton
       iterations, which do not depend on the machine's load, a 24-clock ring
       run on the same extracted netlist takes 19,499 at 1 ns against 24,540
       at 0.5 ns, and rings 0.0002 % lower, so every bench now takes 1 ns.
       The modulator bench then cost 3.37 s a clock at tt run alone on the
       idle machine (commit e66529d) and 4.50 to 4.55 s in the CI run of
       0952c7b. The aim of 3 s a clock stands in signoff/pending as
       modulator_cpu.
   * - CR13
     - At 5.9 s a clock the planned benches do not fit CI.
     - high
     - A target of 3 s a modulator clock at tt, measured alone, and a shorter
       ring bench.
     - Open. The ring bench runs the core in test mode to its twenty-fourth
       strobe (35.25 clocks), with 670 MOSFETs against 778. It ran to the
       fortieth strobe (51.25 clocks) before, and the 61 runs of the CI run
       of commit 95ecc80, refitted to their first 24 strobes, moved by
       0.023 % at most. The cut core took 26 % less CPU at tt than the
       former bench run beside it. The drawn core's extraction
       writes 590 transistor fingers, which scripts/merge_fingers.tcl merges
       back into the schematic's 140 devices, so the extracted ring bench at
       tt took 220 s of CPU where unmerged runs took 357 to 378 s. The ring
       bench now ends at its twenty-fourth strobe (35.25 clocks), the
       quantizer bench's staircase has six levels a side (178 clocks against
       242) and every bench takes the 1 ns step of CR12. The CI run of
       0952c7b passed in 4,778 s, with 4,580 s for signoff/laoring.toml. The
       modulator clock is still above 3 s.
   * - CR14
     - The first suggested planted faults are caught only by the long SNDR
       rows.
     - high
     - Plant faults that short rows catch.
     - The fault tests/faults/bias_no_startup.patch deletes the bias cell's
       start-up device and is caught by startup_bias. With the bias cell's
       enlarged mirrors the core stayed dead at tt at both -40 C and 125 C
       (99.996 and 99.991 %). The layout fault
       tests/faults/mim_top_plate_skipped.patch leaves one unit of every
       top-plate strap unconnected and is caught by LVS in signoff/resonator.toml. The
       common-mode faults that the loop-gain bench's sign check would catch
       cannot be shown while its common-mode rows already miss. The model
       fault is open.
   * - CR15
     - Whole units of Cb step the ring by about 0.75 %, so Cb alone cannot
       centre it within the window once the core is extracted.
     - high
     - Centre on the counts of Ca, Cb and Cc together.
     - layout/resonator.tcl takes the three counts, and the schematic gives
       the trials beside Ca. On the extracted core (38, 9, 37) rang at
       3.0064, 2.9956 and 2.9964 MHz at tt, ss_cold and ff_hot, (37, 8, 37)
       at 3.0009, 2.9914 and 2.9905 MHz, and (36, 7, 37) at 2.9951 MHz at tt
       (ring bench, nominal). The first triple is drawn.
   * - CR16
     - A 20 mV common-mode band in the start-up check would fail a working
       circuit, whose CMFB leaves about 25 mV.
     - medium
     - A band of 100 mV.
     - Held by startup_common_mode at 100 mV. The outputs of a dead bias did
       not reach a rail in the fault run, so startup_bias is the row that
       catches it.
   * - CR17
     - Crossed corners cannot be rows of the models configuration without
       binding every locked row there.
     - medium
     - Temperature and supply crossings as ``at`` on project rows, resistor
       and capacitor crossings run outside CI and recorded.
     - f_ring_slow_hot uses ``at`` on the ss_cold corner. The resistor and
       capacitor crossings ran outside CI in a scratch copy with two added
       corners, and none failed, so none stands in signoff/pending.
   * - CR18
     - The middle node M carries 184 fF of wiring a side, a fifth of the
       shunt arm, and no simulation varies it. 37 fF more moved every tt
       ring sample by -0.335 %.
     - high
     - M on the array's top plates with its reset switch beside the array,
       recentred, and a recorded ring run with M's wiring raised and lowered
       by 20 %.
     - M stays in the array, its plates linked on metal4 down each column,
       with one metal5 bar a side and each reset switch beside the array.
       Its wiring outside the units is 65.2 and 75.1 fF (mp, mn) on the
       extraction of 83348d1, against 108 and 118 fF with M in the bundle
       on the same measure, so it is still about one Cb unit and the note
       "Wiring on the T-structure's middle node" gives where it lies. The
       ring was recentred to (39, 10, 36), and `make ring-wiring` records
       the ring with M's wiring at 0.8 and 1.2 times (README, "Drawn
       core").
   * - CR19
     - At ss, 1.71 V and 125 C three of the f_ring row's 20 samples ring
       below 2.985 MHz and every sample's ring grows, because INT2 settles
       with 7.4 ns against 4.5 ns and the OTA's gain at swing is 48.3 dB.
     - high
     - Resize the OTA for 4.5 ns and the gain that the ring's measured
       sensitivity asks for, and hold the decay below 1 in a project row.
     - The OTA was resized (README, "OTA headroom and gain"), and INT2's
       time constant is 3.0 to 4.1 ns at every corner and at ss, 1.71 V and
       125 C. The project rows ring_decay and ring_decay_slow_hot hold the
       ring's decay below 1, and `make ring-slow-hot` records the 20
       samples there. The note "Ring spread and growth at slow silicon and
       125 C" finds that the OTA, not the capacitors, set the spread.
   * - CR20
     - CI had no room for the model and the agreement, and the agreement
       as one command run would have taken about 2.7 hours.
     - high
     - The agreement row judges the mean of four samples, each one record,
       so the records run side by side, and the benches are cut to what
       their rows need.
     - The agreement bench (benches/agreement.tcl) runs one record a sample
       at tt. The power bench runs at tt only, the quantizer bench takes
       147 clocks, and the README's CI budget replays the run order.
   * - CR21
     - The quantizer bench stepped each threshold by 20 mV, so its figure
       could not show its margin.
     - medium
     - Read every threshold to 5 mV or better.
     - The quantizer bench searches each threshold by 40, 20, 10 and 5 mV
       steps driven by the comparator's own decisions, 147 clocks a run, and
       reads past 50 mV where a threshold lies there.
   * - CR22
     - The kit holds two MIM mismatch figures six times apart.
     - low
     - None to the circuit. The figures assume the combined models'
       0.47 %·um, and the model records its SNDR with the DAC's unit errors
       widened to the device library's 2.8 %·um.
     - The README's noise budget, a recorded run of scripts/noise_budget.tcl.
   * - CR23
     - The start-up bench loads o2 with 65 fF, Cc's bottom plate adds to
       INT1's load in phase 1 unbudgeted, the quantizer bench's common modes
       are typed in, and merge_fingers.tcl overwrites its input variable.
     - low
     - Mend each.
     - The start-up bench loads o2 with the quantizer cell and its wire.
       The model counts the strays of Cc's bottom plates in INT1's feedback
       factor, read from the extraction, and the resonator cell gives its
       cost. merge_fingers.tcl names its source file. The quantizer bench's
       common modes come from the modulator records of the recentred
       core.
   * - CR24
     - With the model and the agreement the replayed CI run takes about 117
       minutes.
     - high
     - Cut what the rows allow, and carry the budget in the README in
       signoff's run order.
     - scripts/ci_budget.tcl replays a budget of runs eight at a time, and
       the README gives the budget and the CI run that it predicted.
   * - CR25
     - One 512-clock record's SNDR is chaotic, so it cannot prove a change
       harmless.
     - high
     - Prove changes by the loop's fit to its equations, the glitch count
       and the ring, and give the record's spread.
     - The modulator and agreement benches print loop_residual_mv and
       loop_ring_mhz, the loop's equations fitted to each clock's I1 and J.
       The model gives one record's spread over 64 tone phases in the
       README.
   * - CR26
     - The agreement figure in 3.000 MHz +-150 kHz barely sees an error of
       the model's resonance.
     - high
     - Hold the model's resonance within 0.05 % of the transistors' at the
       same seed.
     - The project row model_ring on the agreement bench, against the
       resonance fitted to the record's own states. In the CI run of
       b5ea442 two of the four samples missed, at +0.069 and +0.051 %,
       because the linear fit was biased by the T-structure's nonlinear
       charge; with a cubic column in the fit the same records read +0.003
       to -0.025 % (the note "Loop fit biased by the resonator's nonlinear
       charge"). On the redrawn core with the resized OTA the four samples
       read -0.0565 to -0.0196 %, one past the limit, so the row stays open
       in signoff/pending, as does the model's missing cubic
       (resonator_charge_cubic).
   * - CR27
     - The OTA's 70 dB at swing does not fit the headroom at 1.71 V and
       125 C, and the plan's sizing line was stale.
     - high
     - A headroom budget first, then tau at most 4.5 ns and the gain that
       the ring's sensitivity asks for.
     - The OTA cell and the README carry the headroom budget at ss, 1.71 V
       and 125 C and the gain target of 66 dB small-signal, taken from the
       ring's measured -3.85/A.
   * - CR28
     - The same seed gives other draws in another deck, so a block run's
       mismatch is not the record's.
     - medium
     - Take the model's mismatch from the record's own deck or state the
       bias.
     - The model's loop run instantiates the circuit exactly as the record
       does, so its ring and DAC units carry the record's draws at the same
       seed. The sampler and OTA fixtures draw their own, and the model
       takes ideal thresholds. The README states the agreement's bias.
