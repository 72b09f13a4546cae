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

The figures below come from `signoff run signoff/laoring.toml` in the CI run of
commit 0952c7b on 8 cores, on a clean clone with an empty HOME, except where a
row names another run. Every bench simulates the drawn resonator core from its
extraction (capacitance only) and the other blocks from their schematics.
signoff marks these rows "met on the schematic" because the other blocks are
not drawn. No figure is from a model yet. Rows marked open are in
`signoff/pending`.

| Row | Limit | Measured | Kind | Status |
|---|---|---|---|---|
| SNDR, 3.000 MHz +- 150 kHz, -3 dBFS, tt (sndr_tran_tt) | >= 46 dB | 55.9 dB | extracted core | met |
| SNDR, every corner (sndr_tran) | >= 44 dB | 55.9 (tt), 51.6 (ss_cold), 49.6 (ff_hot) dB | extracted core | met |
| Quantizer code changes while phase 2 is high, every corner (code_glitches, code_glitches_testmode, code_glitches_power, code_glitches_ring, project rows) | 0 | 0 in every run, the ring's 20 samples a corner included | extracted core | met |
| Ring frequency, 20 mismatch runs a corner (f_ring) | 2.985 to 3.015 MHz | 3.0078 to 3.0132 (tt), 2.9882 to 3.0127 (ss_cold), 3.0001 to 3.0046 (ff_hot) MHz | extracted core | met |
| Ring frequency at ss and 125 C (f_ring_slow_hot, project row) | 2.985 to 3.015 MHz | 2.9895 MHz | extracted core | met |
| Quantizer thresholds at the loop's o2 common modes, 40 mismatch runs a corner (threshold_error) | <= 0.25 LSB | 0.1 to 0.2 (tt), 0.1 (ss_cold), 0.1 to 0.2 (ff_hot) LSB | schematic | met |
| Differential phase margins, both phase setups, -40 C and 125 C (pm_int1_dm, pm_int2_dm) | >= 60 deg | INT1 71.4 to 78.7, INT2 73.2 to 78.5 deg | extracted core | met |
| Common-mode phase margins (pm_int1_cm, pm_int2_cm) | >= 60 deg, with more than 20 dB of loop gain at 1 kHz | 86.4 to 90.8 deg | extracted core | met |
| Second integrator's margin on the drawn core alone (pm_int2_dm_core, signoff/resonator.toml) | >= 60 deg | 73.5 to 78.6 deg | extracted core | met |
| Start-up, -40 C and 125 C (startup, startup_bias, startup_common_mode) | <= 20 us, 20 %, 100 mV | 1.02 to 2.15 us, bias within 1.27 %, common modes within 3.9 mV | extracted core | met |
| Test-mode code, whole circuit with logic (test_code) | 2.97 to 3.03 MHz | 3.01125 (tt, code 3), 2.99625 (ss_cold, code -1), 3.00375 (ff_hot, code 1) MHz | extracted core | met |
| Test-mode code against the ring fitted from J (code_error, project row) | -1 to 1 | -0.22 (tt), 0.01 (ss_cold), 0.23 (ff_hot) | extracted core | met |
| Power, tt (power) | <= 7 mW | 4.38 mW | extracted core | met |
| Logic bench on synthetic rings (logic_bench) | 0 mismatches | 0 | logic | met |
| Sampler time-constant change over -3 dBFS (project row) | <= 0.05 ns | 0.0047 (tt), 0.042 (ss_cold), 0.0021 (ff_hot) ns | schematic | met |
| Slowest switch path, time constants a phase (project row) | >= 8 | 35.4 (tt), 27.9 (ss_cold), 41.6 (ff_hot) | schematic | met |
| SNDR and SFDR of the model, model agreement | see the specification | not built | model | open |
| Logic reset test, logic flow | see the specification | not built | logic | open |

That CI run ended with SIGNOFF OPEN for signoff/laoring.toml, every failure on
the pending list (the model, the agreement bench, the logic's reset test and
flow), and SIGNOFF PASS for signoff/resonator.toml. It passed in 4,778 s.

## Running it

You need the sign-off command `signoff`, which judges every figure of this
project against the specification. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

Build the logic for the cosimulation, draw the resonator core and extract it,
then run the modulator at the typical corner:

```
make all
signoff sim signoff/laoring.toml modulator --corner tt
```

`make all` needs Magic and the sky130A kit under `$PDK_ROOT`. `make picture`
redraws `doc/resonator_layout.png` with KLayout.

Run the tests:

```
make test
```

`bash .ci/run` builds everything, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs the tests.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by signoff at every
corner and sample that its rows ask for, except the loop-gain bench, which is
a Tcl command (see below). The times are wall-clock seconds from the start to
the end of each run's folder in the CI run of commit 0952c7b, with eight runs
sharing the 8 cores. The modulator's CPU time per clock is its own figure,
cpu_s_per_clock.

| Bench | Figures | Runs | Seconds a run | Minutes allowed |
|---|---|---|---|---|
| modulator | sndr_db, noise_dbfs, signal_dbfs, tone_mhz, code_glitches, o2_cm_low_mv, o2_cm_high_mv, cpu_s_per_clock (4.50 to 4.55) | 3 | 2,475 (2,489 at most) | 90 |
| testmode | f_code_mhz, code, valid, f_ring_acquired_mhz, code_of_ring, code_error, code_glitches | 3 | 996 (1,042 at most) | 60 |
| ring | f_ring_mhz, decay_per_clock, ring_peak_v, code_glitches | 61 | 156 (182 at most) | 15 |
| quantizer | threshold_error_lsb, thr_k_{low,high}_{rising,falling}_mv, o2_cm_{low,high}_mv, outward_shift_{low,high}_mv, hysteresis_mv, offset_sigma_mv, decision_delay_ns, kickback_mv | 120 | 60 (89 at most) | 10 |
| stability | pm_int{1,2}_{dm,cm}_deg and loop_gain_int{1,2}_{dm,cm}_1k_db, each also per phase setup, tau_int1_ns, tau_int2_ns, a0_db, a0_mid_db | 6 | 47 (60 at most) | 5 |
| startup | settle_us, bias_error_pct, cm_error_mv, ib_ua, ib_op_ua, idd_ma | 6 | 321 (401 at most) | 15 |
| power | power_mw, reference_power_mw, code_glitches | 3 | 325 (334 at most) | 20 |
| switches | ron_*_ohm, sampler_tau_spread_ns, settle_tau_count | 3 | 13 (15 at most) | 5 |
| logic | mismatches | 1 | under 1 | 5 |

That sign-off took 4,580 s for signoff/laoring.toml, its planted fault
included (308 s), and 151 s for signoff/resonator.toml. With the 0.5 ns
step, the 40-strobe ring and eight levels a staircase, signoff/laoring.toml
was still running two hours after it started in the CI run of commit 95ecc80,
where a modulator run took 3,770 s (6.8 s a clock), a ring run 340 s and a
quantizer run 134 s, and the CI of commit 57d4bea did not finish within its
7,200 s. Run alone on the idle machine, the modulator bench at tt cost 3.37 s
a clock (commit e66529d), still above the aim of 3 s (signoff/pending,
modulator_cpu).

The ring bench simulates the core in test mode: the resonator, phases, DAC,
bias and references, with the quantizer as INT2's load and the sampler muted.
The sampler stays because its top plates still switch onto vg1 in phase 1.
Without it the ring at tt moved by +0.022 %. The run ends at the fit's
twenty-fourth strobe, 35.25 clocks after the start. Refitted to the first 24
of their 40 strobes, the 61 ring runs of the CI run of commit 95ecc80 moved by
0.023 % at most.

The quantizer bench reads each threshold at the lowest and highest o2 common
mode that the modulator bench shows at the strobes of the corner, on a rising
and a falling staircase of six levels (plus or minus 10, 30 and 50 mV about
the ideal threshold). A threshold that lies past 50 mV, the row's limit, reads
60 mV off. That is 178 clocks, against 242 with levels at 90 mV as well, and
63 s at tt with four other runs sharing the machine.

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
and is caught by startup_bias.

### Simulation settings

Every transient bench with the clocked switches runs the trapezoidal method at
trtol=20 with `.tran`'s maximum step held to 1 ns. With the default step the
comparators' hold latches flipped in the first step after the clock's edge,
while the DAC followed q, and the modulator read 15.1 dB at tt in the CI run
of commit ef4bb43 (the design-failure note "Hold latches flipping between
strobes" gives the runs).
The modulator, test-mode, power and ring benches print code_glitches, the
number of quantizer output changes while phase 2 is high, counted from the
first fall of phase 2, and project rows hold it at 0 at every corner. The
benches held the step to 0.5 ns at first. At 1 ns a 24-clock ring run takes a
fifth fewer Newton iterations and rings 0.0002 % lower (the note "Hold latches
flipping between strobes" gives the runs).

The quantizer bench keeps its 4 ns step and the default trtol, because its
strobe is the clock source's own edge and its thresholds read the same with
a 0.5 ns step at every corner, at two and a half times the CPU time. The
test-mode bench sets xtrtol equal to trtol, since ngspice otherwise drops to
trtol=1 once an XSPICE device is present.

## Drawn core

`layout/resonator.tcl` draws the cell resonator in Magic from the kit's device
generators: both OTAs and CMFBs as subcells placed twice, the integrator,
T-structure and reset switches, and one common-centroid array of
cap_mim_m3_1 units for Cf1, C2, Cf2, Ca, Cb and Cc of both sides, ringed by
dummy units. The counts (Ca, Cb, Cc) are set at the top of the script and
must equal the schematic's. The middle node M runs on top plates only, each
bottom-plate net has its own channel with vss between nets, and the two
amplifiers sit beside the array.

![Drawn resonator core](doc/resonator_layout.png)

`signoff/resonator.toml` judges the drawn core alone: DRC, LVS, extraction
(capacitance only) and the row pm_int2_dm_core on the loop-gain bench, with a
planted layout fault that LVS must catch. Its run passed with an area of
268,680 um2 (`signoff run signoff/resonator.toml` on commit 3e00fd3, outside
CI). In `signoff/laoring.toml` the core has its layout, so every bench
simulates the extracted core. Magic writes every finger of a transistor as its
own device, 590 in all, and `scripts/merge_fingers.tcl` writes them back as the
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
- `doc/notes/` holds a short note on each design failure met, with its cause and fix.
