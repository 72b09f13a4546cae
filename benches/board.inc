* Board around Laoring
* The deck sets period, emf_peak, f_tone and tone_phase (degrees).

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* receive coil, 2 uH with Q 10 at 3 MHz, split into halves around its bias
vcoil coil_cm 0 0.9
vemfp emfp coil_cm sin(0 {emf_peak/2} {f_tone} 0 0 {tone_phase})
vemfn coil_cm emfn sin(0 {emf_peak/2} {f_tone} 0 0 {tone_phase})
lcoilp emfp coilp_r 1u
rcoilp coilp_r coilp 1.885
lcoiln emfn coiln_r 1u
rcoiln coiln_r coiln 1.885
rdampp coilp inp 1.5k
rdampn coiln inn 1.5k

* references through 50 Ohm
vrefp refp_source 0 1.3
vrefn refn_source 0 0.5
rrefp refp_source refp 50
rrefn refn_source refn 50

* clock with 0.2 ns edges through 100 Ohm
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clk 100

* output loads, the logic's inputs and wire
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cq8 q8 vss 10f
