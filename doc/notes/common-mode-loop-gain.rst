Common-mode loop gain in the hold phase
=======================================

Once the loop-gain bench judged each loop at 1 kHz before reading its
margin, pm_int1_cm and pm_int2_cm failed at every corner and temperature but
ff_hot at -40 C. The common-mode loops of the hold setups had 16.9 to
20.6 dB of gain there against the 20 dB that a loop must show, although their
margins were 93 to 101 degrees.

Cause
  The switched-capacitor sense couples the output common mode onto cmc
  through one 76 fF unit a side, and cmc carries the gates of twelve sink
  units of w=6 um and l=1 um, about 0.4 pF, so only about a third of the
  output's movement reached the sinks. In the hold setup vg1 follows o1
  through Cf1 as well, which lowers the gain further. The same low gain left
  a static common-mode error of 30 to 60 mV at ss_cold.

Fix
  The controlled sink units were halved in length and width (w=3 um,
  l=0.5 um a finger, same W/L and current), which cuts their gate
  capacitance by four. At ss_cold the common-mode gain at 1 kHz rose from
  18.4 to 25.3 dB at -40 C and from 16.9 to 24.0 dB at 125 C, with margins of
  93.2 to 94.1 degrees (loop-gain bench, nominal).
