# Loop model

`laoring_model.sv` is a real-number model of Laoring's loop, one line of
state update a clock. INT1 integrates the sampled input, the DAC code of two
clocks before and the T-structure's charge from J of the clock before, INT2
integrates I1, and the quantizer compares J with its eight thresholds. Each
integrator has the finite-gain pole and charge gain of a switched-capacitor
integrator and settles over its phase with a time constant and a slew rate.
With the ideal parameters the loop obeys J = x + e[n-2], and
`tests/test_model.tcl` checks that to 1 µV.

`laoring_model_tb.sv` is the harness. Build it with `make model` and run it as

```
vvp -n build/model/laoring_model.vvp +params=FILE +out=FILE
```

From Tcl, `model::run` in the package laoring_model writes the parameter file,
runs the harness and returns the codes, J and I1 as lists, and
`model::defaults` gives the ideal loop's parameters.

## Parameter file

Each line holds a name and a number, and `#` starts a comment. Every name below
must be given exactly once. An unknown or missing name, or a line that does not
parse, stops the run with an error and a non-zero exit.

| Name | Unit | Ideal | Meaning |
|---|---|---|---|
| mode | | 0 | 0 modulates the tone, 1 runs the test-mode ring |
| clocks | | 65536 | clocks written to the output |
| fs_hz | Hz | 12e6 | clock frequency |
| amplitude_v, tone_hz, phase_deg | V, Hz, degrees | -3 dBFS, 27 bins above fs/4 in 2^16 clocks, 0 | input x[n] = amplitude sin(2π tone n / fs + phase), differential |
| seed, noise | | 1, 0 | noise draws, and noise on (1) or off (0) |
| kick_lsb | LSB | 3 | test-mode kick, -4 to 4 |
| a_in, c_t, b_2 | | 0.5, 1, 2 | C1/Cf1 (Cd/Cf1 as well), CT/Cf1, C2/Cf2 |
| gain1, gain2 | V/V | 1e300 | OTA gain of INT1 and INT2 |
| beta1, beta2 | | 1/3 | feedback factors in the integrating phase |
| tau1_ns, tau2_ns | ns | 0 | closed-loop time constants (0 settles at once) |
| slew1_v_per_ns, slew2_v_per_ns | V/ns | 1e300 | output slew rates |
| t1_ns, t2_ns | ns | 36 | time that each integrating phase leaves for settling |
| h3 | 1/V² | 0 | sampler's third-order term, xs = x + h3 x³ |
| dac_p1 .. dac_p8, dac_n1 .. dac_n8 | | 1 | DAC unit weights of each side |
| thr1 .. thr8 | V | -0.7 to 0.7 in 0.2 V steps | quantizer thresholds on J, lowest first |
| noise_in_v | V rms | 0 | C1 and Cd kT/C noise, referred to x |
| noise_c2_v | V rms | 0 | C2 noise, referred to I1 |
| noise_t_v | V rms | 0 | T-structure noise, referred to J where it enters INT1 |
| noise_ota1_v, noise_ota2_v | V rms | 0 | OTA noise, referred to each integrator's output |

A gain of 1e300 makes the finite-gain terms exactly 1 in double precision. The
noise figures are rms values a clock, drawn by `$dist_normal` in millionths of
the rms.

## Output

One line a clock, `n y J I1`, with y the code from -4 to 4 and J and I1 in
differential volts at the end of the clock.

In the ring mode the input is 0, the DAC holds units 1 to 4 high, and clock 0
adds kick_lsb codes through the DAC. The ideal loop then rings at 3.000 MHz
with a peak of 0.6 V on J, and `measure::ring` fits the ring from J.

## Run times

On the shared 8-core machine with other jobs running (load average 11 to
14), a run of 2^16 clocks took 1.7 to 2.7 s with the ideal parameters and 3.9
to 4.8 s with finite gain, settling, slew and all five noise sources on, and
`measure::sndr` took a further 2.0 to 2.9 s. A 545-clock run took 0.05 to
0.07 s.
