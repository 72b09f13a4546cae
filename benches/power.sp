Laoring supply power
.include "../cells/laoring.spice"
.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

.param period=83.333333n
.param emf_peak=0.566
.param f_tone=3.0703125meg
.include "board.inc"

xdut vdd vss inp inn refp refn clk vss vss vss q8 q7 q6 q5 q4 q3 q2 q1 laoring

* A looser truncation tolerance halves the time points and moved the ring by 0.007 %
.options klu trtol=20
.save i(vdd) i(vrefp) i(vrefn)
.tran {period/4} {80*period}

* average over 64 clocks after 16 of settling
.meas tran supply_current avg i(vdd) from={16*period} to={80*period}
.meas tran refp_current avg i(vrefp) from={16*period} to={80*period}
.meas tran refn_current avg i(vrefn) from={16*period} to={80*period}
.meas tran power_mw param='-supply_current * vdd * 1e3'
.meas tran reference_power_mw param='-(refp_current * 1.3 + refn_current * 0.5) * 1e3'
.end
