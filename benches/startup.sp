Resonator start-up from a supply ramp

.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

* supply and references ramp together over 1 us
* The dc value serves the operating point taken before the ramp.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vrefp refpsrc 0 pwl(0 0 1u 1.3)
vrefn refnsrc 0 pwl(0 0 1u 0.5)
rrefp refpsrc refp 50
rrefn refnsrc refn 50

* references and mid-rail divider
xrefs vdd 0 refp refn vcm refs

* clock starts at the end of the ramp
vclk clksrc 0 pulse(0 {vdd} 1u 0.2n 0.2n 41.4667n 83.3333n)
rclk clksrc clk 100
xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phases

* bias with its supply current sensed
* The node sets lead the operating point to the running state, which a bias
* without a working start-up also has. With ng and pg alone (pg at 0.55 V)
* the operating point at ss_cold and -40 C found 1.5 uA instead of 63 uA on
* the drawn core, so the start-up node and the core's resistor are set too.
vbsense vdd vddbias 0
xbias vddbias 0 vcm vbn vbp vbcn vbcp vbref bias
.nodeset v(xbias.ng)=0.65 v(xbias.pg)={vdd-0.8} v(xbias.start)=0 v(xbias.rcore)=0.075
* Set vbref and both cmc nodes too. Without them the operating point at
* ss_cold and -40 C on the drawn core fell back to a transient one at -4.3 uA
* once the replica fed vbref.
.nodeset v(vbref)=0.8 v(xres.cmc1)=0.8 v(xres.cmc2)=0.8

* resonator with the sampler and a mid-scale DAC on its input
rinp inp vcm 1.5k
rinn inn vcm 1.5k
xsampler vdd 0 inp inn vg1p vg1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 sampler
xdac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 0 refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dac
xres vdd 0 vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 vbn vbp vbcn vbcp vbref resonator

* quantizer on o2 and its wire, outputs left open
xquantizer vdd 0 o2p o2n refp refn ph1 q8 q7 q6 q5 q4 q3 q2 q1 quantizer
cwo2p o2p 0 15f $ estimated wire, INT2 to the quantizer
cwo2n o2n 0 15f $ estimated wire, INT2 to the quantizer

* smoothed probes, 100 ns, for the settling measure only
ecm1p cm1h 0 o1p 0 0.5
ecm1n cm1 cm1h o1n 0 0.5
rcm1 cm1 cm1s 10k
ccm1 cm1s 0 10p
ecm2p cm2h 0 o2p 0 0.5
ecm2n cm2 cm2h o2n 0 0.5
rcm2 cm2 cm2s 10k
ccm2 cm2s 0 10p
hbias ib 0 vbsense 1e4
rbias ib ibs 10k
cbias ibs 0 10p

.control
* take the bias current at the operating point
op
print i(vbsense)

save v(cm1s) v(cm2s) v(ibs) i(vdd) v(vcm)
* Hold the step to 1 ns, as in every bench with the clocked switches.
* The record ends 3.5 us after the ramp, which leaves room for 3 us of
* settling ahead of the final window.
tran 2n 4.5u 0 1n
rusage trantime

* final values over the last six clocks
meas tran cm1_end avg v(cm1s) from=4u to=4.5u
meas tran cm2_end avg v(cm2s) from=4u to=4.5u
meas tran ib_end avg v(ibs) from=4u to=4.5u
meas tran idd_end avg i(vdd) from=4u to=4.5u
meas tran vcm_end avg v(vcm) from=4u to=4.5u

* compare the end of the record with the operating point and vcm
* A bias that has no running operating point counts as 100 % off.
let ib_op = op1.vbsense#branch
let bias_error = 100
if ib_op > 1e-6
  let bias_error = 100 * abs(ib_end / 1e4 - ib_op) / ib_op
end
let cm1_error = 1000 * abs(cm1_end - vcm_end)
let cm2_error = 1000 * abs(cm2_end - vcm_end)
let cm_error = cm1_error
if cm2_error > cm_error
  let cm_error = cm2_error
end

* last exit from each settling band
let err_cm1 = abs(v(cm1s) - cm1_end)
let err_cm2 = abs(v(cm2s) - cm2_end)
let err_ib = abs(v(ibs) / ib_end - 1)
meas tran t_cm1 when err_cm1 = 0.01 cross=last
meas tran t_cm2 when err_cm2 = 0.01 cross=last
meas tran t_ib when err_ib = 0.01 cross=last
let t_last = t_cm1
if t_cm2 > t_last
  let t_last = t_cm2
end
if t_ib > t_last
  let t_last = t_ib
end

* A band left inside the final window means the record is too short to call
* settled, and a bias or common mode far from its operating point has settled
* to the wrong state, so neither prints a figure.
let settle = (t_last - 1e-6) * 1e6
let idd = -idd_end * 1e3
let ib_ua = ib_end * 1e2
let ib_op_ua = ib_op * 1e6
if t_last < 4e-6
  if bias_error <= 20
    if cm_error <= 100
      echo "settle_us = $&settle"
    end
  end
end
echo "bias_error_pct = $&bias_error"
echo "cm_error_mv = $&cm_error"
echo "ib_ua = $&ib_ua"
echo "ib_op_ua = $&ib_op_ua"
echo "idd_ma = $&idd"
.endc

.end
