Resonator start-up from a supply ramp

.include "../cells/resonator.spice"

* supply and references ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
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
vbsense vdd vddbias 0
xbias vddbias 0 vbn vbp vbcn vbcp bias

* resonator with the sampler and a mid-scale DAC on its input
rinp inp vcm 1.5k
rinn inn vcm 1.5k
xsampler vdd 0 inp inn vg1p vg1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 sampler
xdac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 0 refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dac
xres vdd 0 vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 vbn vbp vbcn vbcp resonator

* quantizer input and its wire
cqp o2p 0 65f
cqn o2n 0 65f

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
save v(cm1s) v(cm2s) v(ibs) i(vdd) v(vcm)
* Hold the step to 0.5 ns, as in every bench with the clocked switches.
tran 2n 6u 0 0.5n

* final values over the last microsecond
meas tran cm1_end avg v(cm1s) from=5u to=6u
meas tran cm2_end avg v(cm2s) from=5u to=6u
meas tran ib_end avg v(ibs) from=5u to=6u
meas tran idd_end avg i(vdd) from=5u to=6u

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

* A band left after 4.5 us means the record is too short to call settled, so no figure is printed.
let settle = (t_last - 1e-6) * 1e6
let idd = -idd_end * 1e3
if t_last < 4.5e-6
  echo "settle_us = $&settle"
end
echo "idd_ma = $&idd"
.endc

.end
