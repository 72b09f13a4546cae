# Laoring

Laoring is a second-order bandpass switched-capacitor delta-sigma modulator on
SKY130. It samples at 12 MHz and shapes its quantization noise away from fs/4 =
3.000 MHz, the carrier of an automotive inductive position sensor's receive
coil, and gives a 9-level code every clock. A production test mode opens the
loop, kicks the resonator once and lets logic read its ring frequency as a
signed code.

```
 coil EMF ─ 2 uH, 3.77 Ω ─┬─ 1.5 kΩ ─ inp ┐
                          └─ 1.5 kΩ ─ inn ┤ sampler (C1) ─┐
                                                          ├─► vg1 ─ INT1 (Cf1) ─ o1 ─ C2 ─ INT2 (Cf2) ─ o2 ─┬─► quantizer ─► q[8:1]
                          dac (8 × Cd, refp/refn) ────────┘    ▲                                           │
                                   ▲                           └──────── T-structure (Ca, Cb, Cc) ◄────────┘
                                   └──────── SR latches, one clock of loop delay ◄─────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one
block a file in `cells/`, with the reason for each size beside the device. The
test-mode logic is SystemVerilog in `rtl/`, run inside ngspice through d_cosim
and Verilator.

## Results

The figures below come from `signoff run signoff/laoring.toml` in a run of
`.ci/run` on a clean clone of commit 4b63346 on 8 cores, with an empty HOME,
except where a row names another run. Every bench simulates the drawn
resonator core from its extraction (capacitance only) and the other blocks
from their schematics. signoff marks these rows "met on the schematic"
because the other blocks are not drawn. Rows marked open are in
`signoff/pending`.

| Row | Limit | Measured | Kind | Status |
|---|---|---|---|---|
| SNDR, 3.000 MHz +- 150 kHz, -3 dBFS, tt (sndr_tran_tt) | >= 46 dB | 50.7 dB | extracted core | met |
| SNDR, every corner (sndr_tran) | >= 44 dB | 50.7 (tt), 52.0 (ss_cold), 54.4 (ff_hot) dB | extracted core | met |
| Quantizer code changes while phase 2 is high, every corner (code_glitches, code_glitches_testmode, code_glitches_power, code_glitches_ring, project rows) | 0 | 0 in every run, the ring's 20 samples a corner included | extracted core | met |
| Ring frequency, 20 mismatch runs a corner (f_ring) | 2.985 to 3.015 MHz | 3.0015 to 3.0065 (tt), 3.0051 to 3.0119 (ss_cold), 2.9924 to 2.9979 (ff_hot) MHz | extracted core | met |
| Ring frequency at ss and 125 C (f_ring_slow_hot, project row) | 2.985 to 3.015 MHz | 3.0043 MHz | extracted core | met |
| Ring decay a clock, nominal (ring_decay, ring_decay_slow_hot, project rows) | <= 0.9999 | 0.99836 (tt), 0.99891 (ss_cold), 0.99862 (ff_hot), 0.99901 (ss, 125 C) | extracted core | met |
| Quantizer thresholds at the loop's o2 common modes, 40 mismatch runs a corner (threshold_error) | <= 0.25 LSB | 0.0875 to 0.1375 (tt), 0.0875 to 0.1375 (ss_cold), 0.1125 to 0.1875 (ff_hot) LSB, read to 5 mV; in CI one tt run gave no value, and the repeat outside CI on commit d1872c1 gave every value | schematic | met outside CI |
| Differential phase margins, both phase setups, -40 C and 125 C (pm_int1_dm, pm_int2_dm) | >= 60 deg | INT1 61.6 to 70.1, INT2 63.2 to 69.9 deg | extracted core | met |
| Common-mode phase margins (pm_int1_cm, pm_int2_cm) | >= 60 deg, with more than 20 dB of loop gain at 1 kHz | 90.6 to 94.0 deg, 21.5 to 26.3 dB at 1 kHz | extracted core | met |
| Second integrator's margin on the drawn core alone (pm_int2_dm_core, signoff/resonator.toml) | >= 60 deg | 63.6 deg worst | extracted core | met |
| Start-up, -40 C and 125 C (startup, startup_bias, startup_common_mode) | <= 20 us, 20 %, 100 mV | 0.72 to 1.78 us, bias within 6.4 %, common modes within 4.0 mV | extracted core | met |
| Test-mode code, whole circuit with logic (test_code) | 2.97 to 3.03 MHz | 3.00375 (tt, code 1), 3.01125 (ss_cold, code 3), 2.99625 (ff_hot, code -1) MHz | extracted core | met |
| Test-mode code against the ring fitted from J (code_error, project row) | -1 to 1 | -0.34 (tt), 0.67 (ss_cold), 0.26 (ff_hot) | extracted core | met |
| Power, tt (power) | <= 7 mW | 6.13 mW | extracted core | met |
| SNDR, 3.000 MHz +- 25 kHz, -3 dBFS, 20 mismatch seeds a corner (sndr_model) | >= 64 dB | 70.18 to 73.71 dB over the 60 runs, on a model without two known terms (see below) | model | open |
| SNDR of the model at tt, nominal (sndr_model_typical, project row) | >= 64 dB | 72.79 dB, on the same model | model | open |
| SNDR of the model, stretch (sndr_model_stretch) | 68 dB | 70.18 dB worst | model | printed |
| In-band SFDR of the model, stretch (sfdr_model_stretch) | 75 dBc | 77.6 dBc worst | model | printed |
| In-band quantization noise of four transistor records less the model's (model_agreement) | -3 to 3 dB, mean of four | +4.07 dB (+2.74, +2.95, +4.30, +6.28) | extracted core against model | open |
| Model's ring against the resonance fitted to each record (model_ring, project row) | -0.05 to 0.05 % | -0.0565, -0.0376, -0.0196, -0.0474 % | extracted core against model | open |
| Logic bench on synthetic rings (logic_bench) | 0 mismatches | 0 | logic | met |
| Sampler time-constant change over -3 dBFS (project row) | <= 0.05 ns | 0.0021 to 0.042 ns | schematic | met |
| Slowest switch path, time constants a phase (project row) | >= 8 | 27.9 to 41.6 | schematic | met |
| Logic reset test, logic flow | see the specification | not built | logic | open |

The specification's row for SNDR in 3.000 MHz +-25 kHz is not met for tones
within about 8 kHz of 3.000 MHz, because the sampler's third harmonic folds
into the band there. A tone at fs/4 + d puts its third harmonic at fs/4 - 3d,
and the loop does not shape it. The model bench's own tone lies 4.94 kHz above
fs/4, so its harmonic falls 14.8 kHz below 3 MHz. signoff reads sndr_model and
sndr_model_typical as met, but on a model that leaves out that harmonic and the
T-structure's charge cubic. With the sampler's term as its block run fitted it,
the model read 62.5 dB (tt, sample 15, the note "Sampler third-order term not
resolved by its block run"), and with 0.0044 /V^2 of charge cubic it read
62.4 dB (the note "Loop fit biased by the resonator's nonlinear charge"). The
row stands open in `signoff/pending` as sndr_model.

That run failed. signoff/laoring.toml ended in SIGNOFF FAIL after 5,412 s,
because one of the quantizer bench's 120 runs (tt, sample 33) gave no value:
a latch left metastable resolved as the clock fell, and the bench read the
decision later than its hold capacitor had captured it, so its own check
found a step that did not follow the held decision. Every other failure was
on the pending list, and both planted faults were caught. signoff/resonator.toml
ended in SIGNOFF PASS in 167 s, and `.ci/run` exited with 1 after 5,625 s.
The bench now reads each decision before the clock falls (commit d1872c1),
and its rows were run again outside CI (`signoff sim signoff/laoring.toml
quantizer` on commit d1872c1): all 120 runs gave a value, 0.0875 to 0.1875 LSB,
with no stray step. CI was not run again
on that commit. The CI run of commit b5ea442, before the OTA resize and the
redrawn middle node, passed in 5,519 s.

The sndr_tran figures come from single 512-clock records, which are chaotic:
one record of the model at tt read 48.9 to 60.7 dB in 3.000 MHz +-150 kHz over
64 tone phases (standard deviation 2.4 dB, see "Noise budget"). A change is
therefore proven by the loop's fit to its equations (loop_residual_mv,
loop_ring_mhz), the glitch count and the ring, never by one record's SNDR.

### Slow silicon at 125 C

CI runs the ring at ss, 1.71 V and 125 C without mismatch only (f_ring_slow_hot
and ring_decay_slow_hot). `make ring-slow-hot` runs the f_ring row's 20
mismatch samples there and `make testmode-slow-hot` the whole circuit's
test-mode code, both outside CI.

| Record at ss, 1.71 V, 125 C | Result |
|---|---|
| Ring, 20 samples | 3.0016 to 3.0077 MHz, standard deviation 1.6 kHz, every sample inside 2.985 to 3.015 MHz; the highest sample (17) lies 7.3 kHz (0.24 %) below the upper limit |
| Ring decay, 20 samples | 0.99831 to 0.99916 a clock |
| Test-mode code, nominal | code 1, 3.00375 MHz, against 3.0054 MHz from the ring acquired over the same clocks (code_error -0.45), no glitch |

The ring was run as `signoff sim signoff/laoring.toml ring --corner ss_cold
--at temp=125 --samples 20` (the target's command with one core) on commit
83348d1, and the code by `make testmode-slow-hot` on commit 5e2b1f8. Before the OTA resize the same samples read 2.9803 to 2.9952 MHz,
three below 2.985 MHz, and every ring grew (the note "Ring spread and growth
at slow silicon and 125 C").

## Running it

You need the sign-off command `signoff`, which judges every figure of this
project against the specification. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

Build the logic for the cosimulation and the loop model, draw the resonator
core and extract it, then run the modulator and the model at the typical
corner:

```
make all
signoff sim signoff/laoring.toml modulator --corner tt
signoff sim signoff/laoring.toml model --corner tt --samples 0
```

`make all` needs Magic, Icarus Verilog, Verilator and the sky130A kit under
`$PDK_ROOT`. `make picture` redraws `doc/resonator_layout.png` with KLayout.
`make budget PARAMS=F QUANTIZER=G MIM=5.96` runs the model's noise budget on
the parameters that a model bench run wrote (its record/model.params) and the
thresholds that a quantizer bench run printed (its run.log).
`make ring-slow-hot` and `make testmode-slow-hot` run the 20-sample ring and
the test-mode code at ss, 1.71 V and 125 C, and `make ring-wiring
WIRING_OUT=DIR` runs the ring with M's wiring at 0.8 and 1.2 times, all
outside CI (see "Slow silicon at 125 C" and "Drawn core").

Run the tests:

```
make test
```

`bash .ci/run` builds everything, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs the tests.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by signoff at every
corner and sample that its rows ask for, except the loop-gain, model and
agreement benches, which are Tcl commands (see below). The times are
wall-clock seconds from the first to the last file of each run's folder in
the CI run of commit 4b63346, with eight runs sharing the 8 cores. The
modulator's CPU time per clock is its own figure, cpu_s_per_clock.

| Bench | Figures | Runs | Seconds a run | Minutes allowed |
|---|---|---|---|---|
| modulator | sndr_db, noise_dbfs, signal_dbfs, tone_mhz, code_glitches, o2_cm_low_mv, o2_cm_high_mv, loop_residual_mv, loop_ring_mhz, loop_decay_per_clock, loop_dac_lag, cpu_s_per_clock (3.94 to 4.00) | 3 | 2,174 (2,196 at most) | 90 |
| agreement | qnoise_delta_db, ring_delta_pct, record_sndr_db, record_noise_dbfs, model_noise_dbfs, model_sigma_db, loop_residual_mv, loop_ring_mhz, core_ring_mhz, model_ring_mhz, decided_thr_k_mv, code_glitches | 4 | 2,211 (2,269 at most) | 100 |
| testmode | f_code_mhz, code, valid, f_ring_acquired_mhz, code_of_ring, code_error, code_glitches | 3 | 1,026 (1,061 at most) | 60 |
| ring | f_ring_mhz, decay_per_clock, ring_peak_v, code_glitches | 64 | 88 (124 at most) | 15 |
| quantizer | threshold_error_lsb, thr_k_{low,high}_{rising,falling}_mv, o2_cm_{low,high}_mv, outward_shift_{low,high}_mv, hysteresis_mv, offset_sigma_mv, decision_delay_ns, kickback_mv | 120 | 61 (83 at most) | 10 |
| model | sndr_db, sfdr_dbc, signal_dbfs, noise_dbfs, every parameter, core and model ring and decay, block_s, model_s | 61 | 58 (70 at most) | 10 |
| stability | pm_int{1,2}_{dm,cm}_deg and loop_gain_int{1,2}_{dm,cm}_1k_db, each also per phase setup, tau_int1_ns, tau_int2_ns, a0_db, a0_mid_db | 6 | 37 (49 at most) | 5 |
| startup | settle_us, bias_error_pct, cm_error_mv, ib_ua, ib_op_ua, idd_ma | 6 | 375 (459 at most) | 15 |
| power | power_mw, reference_power_mw, code_glitches | 1 | 294 | 20 |
| switches | ron_*_ohm, sampler_tau_spread_ns, settle_tau_count | 3 | 8 (10 at most) | 5 |
| logic | mismatches | 1 | under 1 | 5 |

### CI budget

signoff starts the runs of a configuration in the order of its rows, the
locked rows first, eight at a time, so the longest runs that a late row asks
for set the tail. `doc/ci_budget.txt` lists the runs in that order, and
`tclsh scripts/ci_budget.tcl doc/ci_budget.txt` replays them on eight cores.
With the seconds above it gives the following.

| Bench, in run order | Runs | Seconds a run | Core-seconds | Ends at (s) |
|---|---|---|---|---|
| modulator | 3 | 2,174 | 6,522 | 2,174 |
| agreement | 4 | 2,211 | 8,844 | 2,211 |
| ring | 60 | 88 | 5,280 | 2,614 |
| quantizer | 120 | 61 | 7,320 | 3,529 |
| stability | 6 | 37 | 222 | 3,542 |
| startup | 6 | 375 | 2,250 | 3,904 |
| testmode | 3 | 1,026 | 3,078 | 4,916 |
| power | 1 | 294 | 294 | 4,916 |
| model | 60 | 58 | 3,480 | 4,916 |
| logic, switches, slow-hot ring, decay rings, typical model | 9 | 1 to 88 | 435 | 4,916 |
| planted faults (start-up at six settings, DAC at tt) | 7 | 58 to 375 | 2,308 | 5,291 |

That is 40,033 core-seconds and 5,291 s, against 4,833 s for the rows and
578 s for the faults (5,412 s) in the CI run of commit 4b63346. Before that run
the same replay, with the modulator, agreement, test-mode and ring seconds
taken from runs of commit 83348d1 outside CI and the rest from the CI run of
b5ea442, predicted 5,175 s; the start-up record, now loaded by the quantizer,
took 375 s a run against 215 s. The whole `.ci/run` adds about 50 s of
installing, building and testing and 167 s for signoff/resonator.toml, which
gave 5,625 s.

The specification aims at 30 minutes for CI. That aim is not met and cannot
be with its rows: the 545-clock transistor records of sndr_tran and
model_agreement alone take about 37 minutes each in CI (3.9 to 4.0 s of CPU a
clock), and seven of them start together on eight cores. The budget holds the
run within 100 minutes. The room for the model and the agreement came from
the ring bench's start from an initial condition (97 s a run against 156 s),
the power bench at tt only (two runs of 325 s), the start-up record of 4.5 us
(215 s against 321 s), the quantizer's search (147 clocks against 178), the
modulator record's 2 ns step (2,297 s against 2,475 s), and a model run of
about 70 s that measures both OTAs in the loop run it needs for the ring
anyway and takes no threshold run of its own.

Before this budget, with the 0.5 ns step, the 40-strobe ring and eight levels
a staircase, signoff/laoring.toml was still running two hours after it
started in the CI run of commit 95ecc80, and the CI of commit 57d4bea did not
finish within its 7,200 s. Run alone on the idle machine, the modulator bench
at tt cost 3.37 s a clock at 1 ns (commit e66529d), above the aim of 3 s
(signoff/pending, modulator_cpu).

The ring bench simulates the core in test mode: the resonator, phases, DAC,
bias and references, with the quantizer as INT2's load and the sampler muted.
The sampler stays because its top plates still switch onto vg1 in phase 1.
Without it the ring at tt moved by +0.022 %. The run starts from an operating
point with test mode and the integrator reset on, with o1 and o2 held at vcm
and both cmc nodes at vbref of a first operating point, because the CMFB's
sense capacitors give cmc no DC path and the outputs would otherwise start
near 0.15 V. The first clock releases the reset and kicks, the fit takes 24
strobes from 3.25 clocks on, and the run ends at 26.25 clocks. The earlier
bench spent 8 reset clocks recovering from the railed start and ended at 35.25
clocks. Side by side at tt the new bench took 82.0 s of CPU against 141.7 s,
and read 3.011408 MHz against 3.011528 MHz (nominal). Over the 20 tt samples
the two differed by -0.010 to +0.008 %, and the old bench given 16 reset
clocks instead of 8 moved to within 0.001 % of the new one on the worst
sample, so the difference was the old bench's unsettled start.

The quantizer bench reads each threshold at the lowest and highest o2 common
mode that the modulator bench shows at the strobes of the corner. Each
threshold gets nine clocks at each common mode. The input starts at the ideal
threshold and steps by 40, 20, 10 and then 5 mV, up after a 0 and down after
a 1 from the comparator under test, so every threshold is read rising and
falling to 5 mV. The run is 147 clocks, and alone at tt it took 45.8 to 48.9 s
against 49.3 to 52.2 s for the former 20 mV staircase of 178 clocks. A
threshold past 50 mV reads its own value up to about 95 mV and 105 mV beyond
that, so no threshold past the row's limit reads as a pass. Each decision is
read before the clock falls, where the hold capacitors that steer the search
capture it, because a latch left metastable can resolve only at the clock's
fall (the note "Quantizer bench reading a decision after its capture").

The start-up bench records 4.5 us, a 1 us supply ramp and 42 clocks, and
reads the final values over the last six clocks. It prints settle_us only if
every band has been left before 4 us, which allows up to 3 us of settling
against the slowest 1.78 us measured (ss_cold, -40 C, CI run of commit
4b63346). Before the quantizer loaded o2, its six runs gave the same figures
as the 6 us record to 0.001 us and 0.25 mV, at 207 s of CPU a run against
282 s.

The power bench runs at tt only, where its row is. Its glitch count at the
other corners repeated the modulator record's.

### Loop-gain bench

`benches/stability.tcl` is given the resonator's netlist by signoff, the
schematic with its ota and cmfb subcircuits or the flat extraction of the
drawn core, and opens the loops in that netlist. It flattens the schematic
(inner nets of an instance x1 become x1_n, as in Magic's extraction), moves
every MOSFET gate on vg1p, vg1n, vg2p and vg2n (differential loops) and on
cmc1 and cmc2 (common-mode loops) to a net of its own, and closes each loop
through the probe sources of Tian et al., "Striving for small-signal
stability" (2001). Inductors of 1 GH from o to vg close the integrators for
the operating point only, and a servo sets cmc to the output common mode
less vcm plus vbn, because the sense capacitors have no DC path. Every inner
net has 1 TOhm to vcm, so that plates left floating by a held phase have an
operating point.

The resonator is simulated twice, with the phase lines held at the levels of
phase 1 and of phase 2, with the sampler and a mid-scale DAC on vg1, the
quantizer cell (held in reset) on o2, and the bias and refs cells. Each loop
is judged at 1 kHz before its margin is read. A loop whose gain there is not
positive, or not above 20 dB, or that never crosses unity gain, is refused
and prints a margin of 0. The margin of a loop is the lowest over its unity
crossings, and each row takes the lower of the two phase setups. The
open-loop gain a0 comes from its own fixture of the ota and cmfb cells; the
extracted core has no ota subcircuit, so there the schematic cells are used.

### Start-up bench

The start-up bench takes the bias current at the operating point of the same
deck, with the supply at its final value and the bias led to its running
state by node sets, before it ramps the supply. At the end of the record the
bias current must lie within 20 % of that value and both integrators' output
common modes within 100 mV of vcm, or settle_us is not printed. The project
rows startup_bias and startup_common_mode hold the two errors at every
corner at -40 C and 125 C. The planted fault
`tests/faults/bias_no_startup.patch` deletes the bias cell's start-up device
and is caught by startup_bias. The quantizer cell and its estimated 15 fF of
wire load o2, as in the ring bench.

### Simulation settings

Every transient bench with the clocked switches runs the trapezoidal method at
trtol=20 with `.tran`'s maximum step held to 1 ns, and the modulator record
(which the agreement bench runs too) to 2 ns. With the default step the
comparators' hold latches flipped in the first step after the clock's edge,
while the DAC followed q, and the modulator read 15.1 dB at tt in the CI run
of commit ef4bb43 (the design-failure note "Hold latches flipping between
strobes" gives the runs).
The modulator, test-mode, power and ring benches print code_glitches, the
number of quantizer output changes while phase 2 is high, counted from the
first fall of phase 2, and project rows hold it at 0 at every corner. The
benches held the step to 0.5 ns at first. At 1 ns a 24-clock ring run takes a
fifth fewer Newton iterations and rings 0.0002 % lower (the note "Hold latches
flipping between strobes" gives the runs). The modulator record at 2 ns took
2,465 s of transient analysis at tt against 2,679 s at 1 ns on the same
loaded machine, with 89,134 time points against 102,220, and counted no
glitch at tt, ss_cold or ff_hot. Its loop fit (linear, as it was then) moved from 0.207 to 0.199 mV rms
and its fitted resonance by -0.009 % at tt, and the fit read 0.46 and 0.28 mV
rms at ss_cold and ff_hot (`signoff sim` runs of the modulator bench on
commit 92e69e7 with the step changed, outside CI). The test-mode bench at
2 ns moved its code at tt from 3 to 4 (code_error 0.74), so it keeps 1 ns.

The quantizer bench keeps its 4 ns step and the default trtol, because its
strobe is the clock source's own edge and its thresholds read the same with
a 0.5 ns step at every corner, at two and a half times the CPU time. The
test-mode bench sets xtrtol equal to trtol, since ngspice otherwise drops to
trtol=1 once an XSPICE device is present.

## Loop model

`model/laoring_model.sv` is the real-number model of the loop, one state
update a clock, and `model/README.md` lists its parameters. It carries the
sampler's third-order term, each integrator's finite-gain pole and charge gain,
its settling over the phase with a time constant and a slew rate, the
T-structure, the eight thresholds, the DAC's sixteen unit weights and one clock
of loop delay, and seeded kT/C and OTA noise. The model bench
(`benches/model.tcl`) derives every parameter from block runs at the corner
and seed of its run, then runs 2^16 model clocks of a -3 dBFS tone 27 bins
above fs/4 and prints sndr_db in 3.000 MHz +-25 kHz, sfdr_dbc and every
parameter that it used.

| Parameter | Block run | What is read |
|---|---|---|
| c_t (CT/Cf1) | the whole circuit in test mode, kicked once, 10 strobes of J | the ring frequency; CT/Cf1 is stepped until the model rings there, because M's wiring and the strays across the small capacitors all add to CT |
| tau1_ns, tau2_ns, slew1_v_per_ns, slew2_v_per_ns, t1_ns, t2_ns | the same run | each integrator's output in its integrating phases: the median time constant from three points of the exponential tail, the steepest slope and the phase's width |
| dac_p1..8, dac_n1..8 | the same run | each DAC unit's capacitance as drawn at the seed, over the mean C1 unit of its side |
| a_in, b_2, beta1, beta2 | the cells' unit counts, and for beta1 the strays of Cc's bottom plates in the extraction | C1/Cf1, C2/Cf2 and each integrating phase's feedback factor without the OTA's input capacitance; beta1 counts Cc's bottom plates, which join vg1 in phase 1 (cc_plate_units, about 4.0 units a side) |
| gain1, gain2 | the OTA and CMFB fixture of the loop-gain bench, AC at a 0.35 V output swing | the schematic OTA's gain, for both integrators, because the extracted core holds no ota subcircuit |
| h3 | the sampler against an ideal integrator, 24 clocks of the -3 dBFS tone | the cube's weight in a fit of each clock's charge to the tone, printed as sampler_h3_fit, while the model takes h3 as zero |
| noise_ota1_v, noise_ota2_v | .noise of the same OTA fixture at 3 MHz | the input-referred density over a single pole's noise bandwidth 1/(4 tau), divided by beta |
| noise_in_v, noise_c2_v, noise_t_v | the capacitances of the loop run | kT/C of C1 and Cd sampled and transferred (8kT/C1 at the input), of C2 (4kT/C2 at I1) and of the T-structure (4kT/CT at J) |

Every noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

The loop run instantiates the circuit exactly as the modulator bench does, so
at a given seed it draws the same mismatch as a transistor record. The model
bench takes the quantizer's thresholds ideal, because threshold errors reach
the output shaped like quantization noise, and each of its runs saves the
quantizer bench's 147 clocks.

### Noise budget

The budget below comes from `tclsh scripts/noise_budget.tcl` on the
parameters of one model bench run. Each term is added alone to the loop with
noise off, an ideal DAC, ideal thresholds and CT set for a ring at exactly
3.000 MHz. Terms far below the quantization noise are scaled up until they
show and their power is scaled back, and each figure is the power mean of
four tone phases a quadrant apart, because the loop's in-band noise moves by
about half a dB with any small change of the record.

The budget below is for the parameters of the model bench's run at tt, sample
1, on the code of commit 7091e50, with h3 at zero as the bench now takes it
(`make budget PARAMS=... QUANTIZER=... MIM=5.96`, outside CI). The thresholds are those that the quantizer bench
read at tt, nominal (commit 3adeffc).

| Term, 3.000 MHz +-25 kHz | Power (dBFS) |
|---|---|
| quantization, with the OTAs' gain and settling, an ideal DAC and a ring at 3.000 MHz | -77.7 |
| kT/C at C1, Cd, C2 and the T-structure | -81.9 |
| OTA noise of both integrators | -82.8 |
| DAC unit mismatch | -96.3 |
| the core's ring offset (3.0116 MHz) | -81.0 |
| quantizer thresholds as measured | -82.7 |
| all terms, ideal thresholds, as the model bench runs | -74.5 |
| all terms, measured thresholds | -73.3 (SNDR 70.3 dB) |
| all terms, DAC unit errors widened 5.96 times | -73.8 |

The last row widens each DAC unit's error about the units' mean from the
combined models' 0.47 %·um to the 2.8 %·um of the kit's device library, which
the datasheet's figures do not assume. The ring's own spread under that
figure is not widened, because the model takes its ring from the core.

One 512-clock record of the same model, with noise off and the tone at
3.0703125 MHz, read 48.9 to 60.7 dB in 3.000 MHz +-150 kHz over 64 tone
phases, a mean of 53.1 dB and a standard deviation of 2.4 dB. That is the
spread that sndr_tran_tt's single record carries against its 46 dB.

### Model bench in numbers

These figures come from a model without the sampler's third-order term and
the T-structure's charge cubic, so they do not show the specification's row
for SNDR in 3.000 MHz +-25 kHz met (see Results).

| Corner, 20 samples each | sndr_model (dB) | sfdr_dbc (dBc) |
|---|---|---|
| tt | 70.97 to 72.84 | 78.0 to 88.4 |
| ss_cold | 70.51 to 73.71 | 77.8 to 88.3 |
| ff_hot | 70.18 to 72.95 | 77.6 to 88.6 |

They come from the CI run of commit 4b63346, with the resized OTA and the
redrawn middle node. A model run took 58 s there (70 s at most). In the CI
run of commit b5ea442, before them, the corners read 69.96 to 73.73 dB. Nominal
runs on the shared machine outside CI (load 5 to 10) took 63 to 101 s of block
runs and 7 to 11 s of model clocks with both FFTs on commit b5ea442. Of the
block runs the whole-circuit loop run took about 60 s, the sampler 10 to 14 s
and the OTA fixture 1 to 2 s.

Before the OTA resize the model's ring decayed at ss_cold (0.99924 a clock,
nominal) where the core's grew (1.0019), because the mechanism of the growth
at slow silicon was not modelled (the note "Model ring growing where the
core's decayed"). With the resized OTA both decay, the core's ring by 0.99835
at tt and the model's by 0.99898 (model bench, nominal, in the same CI run).

## Agreement with the transistors

The agreement bench (`benches/agreement.tcl`) runs at tt with four mismatch
samples, and the locked row model_agreement judges the mean of their figures.
Each sample writes the modulator bench's own deck with the tone at the phase
that its seed selects (0, 22.5, 45 or 67.5 degrees), runs the 545-clock
transistor record and reads it as the modulator bench does. It then derives
the model's parameters at the same seed, runs 64 model records with noise off
over the same quadrant at the record's signal level, and prints
qnoise_delta_db, the record's in-band noise in 3.000 MHz +-150 kHz less the
mean of the model's, in dB. signoff averages the four figures in dB, so the
model's 64 are averaged in dB as well.

The bench also fits the loop's equations to the record's own states, I1 mid
phase 2 and J mid phase 1 of each clock with the codes and the tone, and
prints loop_residual_mv and loop_ring_mhz. The project row model_ring holds
the model's ring within 0.05 % of that resonance at each sample.

The fit carries a column J[n-1]^3 in INT1's equation, because the
T-structure's charge is not linear in J, and reads the resonance at the
record's own level. Without it the fit moved INT1's pole above 1 and the
resonance by up to -0.07 %, where the ring itself moved by only +0.020 and
-0.023 % between 0.2 V and 0.79 V (the note "Loop fit biased by the
resonator's nonlinear charge" gives the runs). On the records of the CI run
of commit b5ea442 the cubic column brought model_ring within 0.025 % at all
four samples, but on the redrawn core with the resized OTA (CI run of commit
4b63346) the records' resonance sits 0.020 to 0.057 % above the model's, one
sample past the limit, so the row is open. The agreement itself read +4.07
dB there, against +3.94 dB before the resize, and stays open too.

The agreement's bias comes from what the model does not share with the
record. The loop run that sets the model's ring and DAC units instantiates the
circuit as the record does, so it draws the record's own mismatch. The
sampler and OTA fixtures draw their own, but the OTA's gain and the sampler's
term (zero) barely touch the in-band quantization noise. The model takes
ideal thresholds, and the design review of the drawn core (CR28) found that
about 9 mV of threshold draws moved the quadrant's mean noise by -0.6 to
+0.5 dB in the ideal loop. One model record's noise has a standard deviation
of 2.0 to 2.8 dB over the quadrant, so the mean of four records has about 1.1
to 1.4 dB, and by the same review a bias of 0.5 dB leaves a false failure of
about 1 %.

## Drawn core

`layout/resonator.tcl` draws the cell resonator in Magic from the kit's device
generators: both OTAs and CMFBs as subcells placed twice, the integrator,
T-structure and reset switches, and one common-centroid array of
cap_mim_m3_1 units for Cf1, C2, Cf2, Ca, Cb and Cc of both sides, ringed by
dummy units. The counts (Ca, Cb, Cc) are set at the top of the script and
must equal the schematic's. The middle node M (mp and mn) stays in the array.
M's plates are linked on metal4 down each column, and only the top plate of a
column rises on metal5 over the dummy ring to one bar a side. Each side's reset
switch is a small block beside the array's top corner, under its bar. Each
bottom-plate net has its own channel with vss between nets, and the two
amplifiers sit beside the array.

![Drawn resonator core](doc/resonator_layout.png)

`signoff/resonator.toml` judges the drawn core alone: DRC, LVS, extraction
(capacitance only) and the row pm_int2_dm_core on the loop-gain bench, with a
planted layout fault that LVS must catch. Its run passed with an area of
307,838 um2 and a worst margin of 63.63 deg (`signoff run signoff/resonator.toml`
on commit 83348d1, with the resized OTA and the counts (39, 10, 36), outside
CI).

### Wiring on M

`tclsh scripts/node_wiring.tcl build/extracted/resonator_merged.spice` gives
M's capacitance by net from the extraction, less each unit's own share (3.65 fF
to its bottom plate and 0.59 fF to the substrate, as Magic extracts one unit
alone). On the extraction of commit 3621b12, before the OTA resize and the
recentre, and of commit 83348d1 (Cc at 36 units) in parentheses:

| Net | mp | mn |
|---|---|---|
| vss | 24.2 (25.2) fF | 34.2 (35.2) fF |
| vcm | 10.6 (10.6) fF | 10.6 (10.6) fF |
| Ca's bottom plate, own side | 8.3 (8.3) fF | 8.3 (8.3) fF |
| Cc's bottom plate, own side | 7.7 (7.4) fF | 7.7 (7.4) fF |
| the other M | 1.7 (1.7) fF | 1.7 (1.7) fF |
| every other net | 12.0 (12.0) fF | 11.9 (11.9) fF |
| total | 64.5 (65.2) fF | 74.4 (75.1) fF |

The draw of commit 866264f, with metal5 straps down every M column, gave 108.1
and 117.5 fF (61.7 and 70.3 fF to vss), and the earlier draw, where M ran in the
routing bundle, gave 80.4 fF to vss and 16.7 fF to vcm on mp alone. M's wiring
is now 0.85 to 1.0 Cb units, still above the plan's 19 fF. A large part of what
is left to vss lies above the array, in the straps' crossing of the dummy row
and the bars. mn carries about 10 fF more than mp because its straps rise past
the mp bar to its own bar, 10.5 um higher. Note that a unit inside a column
extracts at about 0.26 fF to the substrate, less than the 0.59 fF taken out, so
these figures compare draws with one another and not with the plan. The trials
behind these figures are described in the design note on wiring on the
T-structure's middle node.

The extraction is one set of capacitances at every corner, so `make
ring-wiring WIRING_OUT=DIR` writes two copies of the merged netlist with M's
wiring (the figures above) scaled by 0.8 and 1.2 and runs the ring bench on each
at tt, 27 C, nominal, through the [vars] entry resonator_netlist of
`signoff/laoring.toml`. It runs outside CI.

| M's wiring | f_ring | Against nominal | code_glitches |
|---|---|---|---|
| 0.8 times | 3.0072 MHz | +0.093 % | 0 |
| as extracted | 3.0044 MHz | | 0 |
| 1.2 times | 3.0016 MHz | -0.093 % | 0 |

These are the ring bench at tt, 27 C, nominal, on the extraction of commit
83348d1 with the counts (39, 10, 36) (`signoff sim signoff/laoring.toml ring
--corner tt,ss_cold,ff_hot --samples 0`, and `make ring-wiring`, outside CI).
Note that `--samples 0` with `--corner tt` alone runs the ring at tt and at
125 C, because the slow-hot rows bring their own temperature. Before the
recentre, on commit 3621b12, the same runs read 3.0299 MHz and +0.092 % and
-0.089 %, and on commit 866264f, with M's wiring at 108 and 118 fF, 3.0201 MHz
and +0.156 % and -0.152 %.

In `signoff/laoring.toml` the core has its layout, so every bench
simulates the extracted core. Magic writes every finger of a transistor as its
own device, 754 in all with the resized OTA, and `scripts/merge_fingers.tcl` writes them back as the
schematic's 140 devices with nf fingers. With the counts (37, 8, 37) the ring
bench read 3.0009 MHz at tt unmerged and 3.0010 MHz merged, and the merged run
took 220 s of CPU where unmerged runs at ss_cold and ff_hot took 357 to 378 s
on the same loaded machine.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| bias | vdd vss vcm vbn vbp vbcn vbcp vbref | constant-gm bias with res_high_po, a start-up branch and a replica of one OTA half for the CMFB's vbref |
| ota | vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp | folded cascode with an LVT NMOS input pair |
| cmfb | vdd vss outp outn cmc vcm vbref ph1 ph1b ph2 ph2b | switched-capacitor common-mode feedback |
| resonator | vdd vss vg1p vg1n o1p o1n o2p o2n vcm, phases, int_rst, biases | INT1, INT2, the C2 branch, the T-structure and the reset switches |
| sampler | vdd vss inp inn vg1p vg1n vcm, phases, test_en | C1 with bottom-plate LVT transmission gates |
| dac | vdd vss q8..q1 test_en kick refp refn vcm vg1p vg1n, phases | 8 Cd units a side, drivers and the test mux |
| comparator | vdd vss inp inn refp refn clk q | resistor-loaded preamplifier, StrongARM latch and SR hold latch |
| quantizer | vdd vss o2p o2n refp refn clk q8..q1 | 16-segment res_high_po ladder and 8 comparators |
| phases | vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb | non-overlapping phase generator with early phases |
| refs | vdd vss refp refn vcm | reference decoupling and the vcm divider |
| laoring | vdd vss inp inn refp refn clk test_en int_rst kick q8..q1 | top level with the test-mode input buffers |

### OTA headroom and gain

One OTA cell serves both integrators and is sized for INT2 at slow silicon,
1.71 V and 125 C. The outputs sit at vcm (0.9 V), which the quantizer and the
switches share, so the room for a 0.35 V swing is taken by the current split
and the device densities instead of the common mode. The input pair takes 56
bias units of the tail (0.84 mA at tt), each branch of cascodes 16 units, and
each source 44 units. At ss, 1.71 V and 125 C the operating point of the gain
fixture gives the following budget.

| Node or device | Voltage | vdsat |
|---|---|---|
| outp at +0.35 V | 1.25 V, 0.46 V below vdd | |
| PMOS source (18/0.75 a unit) | 0.24 V | 0.17 V |
| PMOS cascode (16/0.5 a unit) | 0.22 V | 0.15 V |
| outn at -0.35 V | 0.55 V | |
| NMOS cascode (8/1 a unit) | 0.31 V | 0.16 V |
| sinks | 0.24 V | 0.13 V |
| tail, inputs at 0.9 V | 0.28 V | 0.18 V |
| folding nodes | 1.46 V | |

The bias cell's triode devices set the sources and sinks to about 0.2 V at
tt, and its replica of one OTA half carries the same unit ratios at half
scale, so vbref still matches the controlled sinks' gate.

The gain target comes from the ring. With resistors of 400, 200 and 100 kOhm
across the outputs of both OTAs in a copy of the extracted core (small-signal
gain at tt 55.9, 50.8 and 45.3 dB against 70.3 dB), the test-mode ring at tt
read 2.9963, 2.9814 and 2.9525 MHz against 3.0114 MHz (ring bench, nominal,
commit 0f8881b), and its decay fell from 0.99908 to 0.99565, 0.99228 and
0.98573 a clock. The ring therefore moves by -3.85/A and its decay by -2.65/A.
The target is a small-signal gain (a0_mid_db) of at least 66 dB at every
corner at -40 C and 125 C, which moves the ring by at most 0.05 % from its
place at 68.4 dB (tt, -40 C) and leaves the rest of the 0.15 % share of the
ring budget to the swing and to settling. The gain at the 0.35 V swing (a0_db)
is lower when hot, 60.1 dB at ss and 1.71 V. Taken alone at -3.85/A it would
move the ring by 0.20 % from -40 C to 125 C at ss, but the nominal ring there
fell by 0.15 % in all (3.0233 to 3.0188 MHz), since it spends most of each
period well inside the full swing.

| Figure (loop-gain bench, extracted core) | tt -40 C | tt 125 C | ss_cold -40 C | ss 1.71 V 125 C | ff_hot -40 C | ff_hot 125 C |
|---|---|---|---|---|---|---|
| tau_int2_ns | 3.63 | 3.67 | 3.78 | 4.13 | 3.04 | 3.08 |
| a0_mid_db | 68.4 | 66.7 | 68.4 | 66.3 | 68.5 | 66.9 |
| a0_db (0.35 V swing) | 67.3 | 62.9 | 66.8 | 60.1 | 67.5 | 63.2 |
| pm_int1_dm_deg | 62.7 | 68.1 | 66.2 | 70.2 | 61.8 | 67.1 |
| pm_int2_dm_deg | 64.9 | 69.5 | 63.3 | 68.9 | 65.8 | 70.0 |

Each column is one `signoff sim signoff/laoring.toml stability --corner C --at temp=T`
run on the files of commit 337a46e, as are the ring and power figures below. The common-mode loops keep 90.6 to 94.0 degrees, and their gain at
1 kHz is 21.5 to 26.3 dB, lowest at 125 C. The same bench on commit 83348d1,
after the recentre to (39, 10, 36), read the differential margins 61.6 to 70.1
degrees and the common-mode margins 90.6 to 94.0 degrees (`signoff sim
signoff/laoring.toml stability`, outside CI). The power bench reads 6.12 mW at
tt.

The faster INT2 raised the nominal ring by 0.18 % at tt and 0.99 % at ss and
125 C, and the tighter middle node by about 0.6 %, so the counts (Ca, Cb, Cc)
went from (39, 10, 37) to (39, 10, 36). On commit 83348d1 the nominal ring
reads 3.0044 MHz at tt (decay 0.99836 a clock), 3.0089 MHz at ss_cold
(0.99891), 2.9942 MHz at ff_hot (0.99862) and 3.0043 MHz at ss, 1.71 V and
125 C (0.99901), so every ring decays (`signoff sim signoff/laoring.toml ring
--corner tt,ss_cold,ff_hot --samples 0`, outside CI).

## Test mode

| Signal | Direction | Meaning |
|---|---|---|
| start | in | holds the IP in test mode while high |
| rst_n | in | asynchronous reset, active low |
| q[8:1] | in | the quantizer's thermometer code, sampled on the falling clock edge |
| test_en | out | mutes the sampler and hands the DAC to the mux |
| int_rst | out | shorts Cf1 and Cf2 for 8 clocks |
| kick | out | one clock of +3 LSB from the DAC |
| code[7:0] | out | signed ring offset from fs/4, 0.125 % a code, positive above |
| valid | out | the conversion has finished and the ring was at least about 0.8 LSB |

After start the logic resets the integrators for 8 clocks, kicks for one,
waits 8 and takes 256 codes. It multiplies them by 1, -j, -1, j, sums blocks
of 16, accumulates B[k] conj(B[k-1]) and turns the angle of the sum into the
code with a 12-step CORDIC, 273 + 13 clocks after start. A code is meaningful
only while valid is high: a dead resonator leaves valid low and the code at 0.

## Design documents

- `doc/design_review.rst` holds the review of the plan and the run that covers each case.
- `doc/notes/` holds a short note on each design failure met, with its cause and fix, or with what was ruled out where the cause is not found.
- `model/README.md` lists the loop model's parameters and its harness.
