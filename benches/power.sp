Laoring supply power
.include "../cells/laoring.spice"
.include "../cells/resonator.spice"
.include "../cells/quantizer.spice"

.param period=83.333333n
.param emf_peak=0.566
.param f_tone=3.0703125meg
.param tone_phase=0
.include "board.inc"

xdut vdd vss inp inn refp refn clk vss vss vss q8 q7 q6 q5 q4 q3 q2 q1 laoring

* Hold the step to 1 ns. After the clock's corner ngspice steps a tenth of
* the step before it, and with the default step the hold latches flipped
* there.
.options klu trtol=20
.save i(vdd) i(vrefp) i(vrefn)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(xdut.ph2)
.tran {period/4} {80*period} 0 1n
.csparam period={period}
.csparam vdd_volts={vdd}

.control
run

* average over 64 clocks after 16 of settling
* The averages are taken here, not by .meas lines, because batch mode runs
* the transient a second time for a deck with .meas lines and a run command.
let from_time = 16*period
let to_time = 80*period
meas tran supply_current avg i(vdd) from=$&from_time to=$&to_time
meas tran refp_current avg i(vrefp) from=$&from_time to=$&to_time
meas tran refn_current avg i(vrefn) from=$&from_time to=$&to_time
let power_mw = -supply_current*vdd_volts*1e3
let reference_power_mw = -(refp_current*1.3 + refn_current*0.5)*1e3
echo "power_mw = $&power_mw"
echo "reference_power_mw = $&reference_power_mw"

* keep every time point for the glitch count
set wr_singlescale
set wr_vecnames
wrdata glitches.txt v(xdut.ph2) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.endc
.end
