Cascode bias at 125 C
=====================

The OTA's gain at +0.35 V of output swing fell to 47 dB at 125 C.

Cause
  The diode-generated vbcp left 0.39 V across the PMOS sources, and with the
  constant-gm bias raising the currents by about 45 % from -40 C to 125 C the
  cascode went into triode.

Fix
  vbcp and vbcn now come from a cascode replica stacked on a triode device,
  which tracks temperature. The gain at swing is 55.6 dB at tt and 125 C,
  still short of 70 dB, because the source and cascode saturation voltages
  take about 0.46 V of the 1.8 V supply when hot.
