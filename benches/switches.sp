Switch on-resistance
.options reltol=1e-4

* supply, references and levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vrefp refp 0 1.3
vrefn refn 0 0.5
vsweep sweep 0 0.9

* Each probe source holds an inner plate 1 mV above the far end of one
* closed switch, so its current gives that switch's on-resistance.

* sampler tracking, input and top switches closed
xtrack vdd 0 sweep sweep sweep sweep sweep 0 high 0 high high 0 high 0 0 sampler
vr_inp xtrack.botp sweep 1m
vr_inn xtrack.botn sweep 1m
vr_topp xtrack.topp sweep 1m
vr_topn xtrack.topn sweep 1m

* sampler transferring, rest and summing switches closed
xdump vdd 0 sweep sweep sweep sweep sweep high 0 high 0 0 high 0 high 0 sampler
vr_restp xdump.botp sweep 1m
vr_restn xdump.botn sweep 1m
vr_sump xdump.topp sweep 1m
vr_sumn xdump.topn sweep 1m

* Reference switches only ever pass their own reference, so they are probed there.

* dac sampling with every code high
xhigh vdd 0 high high high high high high high high 0 0 refp refn sweep sweep sweep 0 high 0 high high 0 high 0 dac
vr_upp xhigh.botp1 refp 1m
vr_downn xhigh.botn1 refn 1m
vr_dtopp xhigh.topp sweep 1m
vr_dtopn xhigh.topn sweep 1m

* dac sampling with every code low
xlow vdd 0 0 0 0 0 0 0 0 0 0 0 refp refn sweep sweep sweep 0 high 0 high high 0 high 0 dac
vr_downp xlow.botp8 refn 1m
vr_upn xlow.botn8 refp 1m

* dac transferring
xdac vdd 0 0 0 0 0 0 0 0 0 0 0 refp refn sweep sweep sweep high 0 high 0 0 high 0 high dac
vr_dbotp xdac.botp1 sweep 1m
vr_dbotn xdac.botn8 sweep 1m
vr_dsump xdac.topp sweep 1m
vr_dsumn xdac.topn sweep 1m

* one capacitor unit
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.control
* settling window after the gap, the early edge and the gate delay, rounded down
let phase_ns = 36
let source_ohm = 1500

* measure the unit capacitor at this corner
ac lin 1 1meg 1meg
let unit_ac = abs(imag(i(vunit)))/(2*pi*1e6)
set unit_cap = "$&unit_ac"

* sweep every switch over 0.5 to 1.3 V
dc vsweep 0.5 1.3 0.01
foreach path inp inn topp topn restp restn sump sumn upp upn downp downn dtopp dtopn dbotp dbotn dsump dsumn
  let r_$path = 1m/abs(i(vr_$path))
  let worst_$path = vecmax(r_$path)
end

* take the larger side of each switch
let ron_sampler = 0.5*(worst_inp + worst_inn + abs(worst_inp - worst_inn))
let r_top = 0.5*(worst_topp + worst_topn + abs(worst_topp - worst_topn))
let r_rest = 0.5*(worst_restp + worst_restn + abs(worst_restp - worst_restn))
let r_sum = 0.5*(worst_sump + worst_sumn + abs(worst_sump - worst_sumn))
let r_up = 0.5*(worst_upp + worst_upn + abs(worst_upp - worst_upn))
let r_down = 0.5*(worst_downp + worst_downn + abs(worst_downp - worst_downn))
let r_dtop = 0.5*(worst_dtopp + worst_dtopn + abs(worst_dtopp - worst_dtopn))
let r_dbot = 0.5*(worst_dbotp + worst_dbotn + abs(worst_dbotp - worst_dbotn))
let r_dsum = 0.5*(worst_dsump + worst_dsumn + abs(worst_dsump - worst_dsumn))

* take the worst of each group
let ron_ref = 0.5*(r_up + r_down + abs(r_up - r_down))
let ron_vcm = 0
foreach name r_top r_rest r_dtop r_dbot
  if $name gt ron_vcm
    let ron_vcm = $name
  end
end
let ron_sum = 0.5*(r_sum + r_dsum + abs(r_sum - r_dsum))

* spread over the -3 dBFS swing, points 12 to 68 are 0.62 to 1.18 V
let spread_p = vecmax(r_inp[12,68]) - vecmin(r_inp[12,68])
let spread_n = vecmax(r_inn[12,68]) - vecmin(r_inn[12,68])
let spread_ohm = 0.5*(spread_p + spread_n + abs(spread_p - spread_n))

* time constants of each switch path
* Eight dac units share one top switch, so it counts eight times in each unit's time constant.
let unit_f = $unit_cap
let c1_f = 8*unit_f
let tau_sampler = (source_ohm + ron_sampler + r_top)*c1_f*1e9
let tau_dac = (ron_ref + 8*r_dtop)*unit_f*1e9
let tau_transfer = (r_rest + r_sum)*c1_f*1e9
let tau_dac_transfer = (r_dbot + 8*r_dsum)*unit_f*1e9
let tau_worst = 0
foreach name tau_sampler tau_dac tau_transfer tau_dac_transfer
  if $name gt tau_worst
    let tau_worst = $name
  end
end
let spread_ns = spread_ohm*c1_f*1e9
let count = phase_ns/tau_worst
let unit_ff = unit_f*1e15

* print the figures
echo "ron_sampler_ohm = $&ron_sampler"
echo "ron_dac_ref_ohm = $&ron_ref"
echo "ron_vcm_ohm = $&ron_vcm"
echo "ron_summing_ohm = $&ron_sum"
echo "unit_cap_ff = $&unit_ff"
echo "sampler_tau_ns = $&tau_sampler"
echo "dac_tau_ns = $&tau_dac"
echo "transfer_tau_ns = $&tau_transfer"
echo "dac_transfer_tau_ns = $&tau_dac_transfer"
echo "sampler_tau_spread_ns = $&spread_ns"
echo "settle_tau_count = $&count"
.endc
.end
