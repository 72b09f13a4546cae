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

RESULTS

## Running it

You need the sign-off command `signoff`, which judges every figure of this
project against the specification. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

Run the modulator at the typical corner:

```
make cosim
signoff sim signoff/laoring.toml modulator --corner tt
```

Run the tests:

```
make test
```

`bash .ci/run` builds everything, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs the tests.

BENCHES

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| bias | vdd vss vbn vbp vbcn vbcp | constant-gm bias with res_high_po and a start-up branch |
| ota | vdd vss inp inn outp outn cmc vbn vbp vbcn vbcp | folded cascode with an LVT NMOS input pair |
| cmfb | vdd vss outp outn cmc vcm vbref ph1 ph1b ph2 ph2b | switched-capacitor common-mode feedback |
| resonator | vdd vss vg1p vg1n o1p o1n o2p o2n vcm, phases, int_rst, biases | INT1, INT2, the C2 branch, the T-structure and the reset switches |
| sampler | vdd vss inp inn vg1p vg1n vcm, phases, test_en | C1 with bottom-plate LVT transmission gates |
| dac | vdd vss q8..q1 test_en kick refp refn vcm vg1p vg1n, phases | 8 Cd units a side, drivers and the test mux |
| comparator | see the cell | preamplifier, StrongARM latch and SR latch |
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
