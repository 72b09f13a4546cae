Common mode lost through the bias mirrors
=========================================

Sample 1 of the ring bench at ss_cold rang at 2.9110 MHz and decayed by 1.6 %
a clock, while the other samples lay within 0.4 % of 3 MHz.

Cause
  Both integrators' output common modes fell from about 0.76 V during the
  reset to 0.14 V (INT1) and 0.31 V (INT2) within five clocks of the kick, so
  the OTAs' NMOS cascodes left saturation and the gain collapsed. Nominal
  samples sat at 0.85 to 0.86 V. The OTA's ratio of source to sink current
  comes from two single mirror devices in the bias cell, xsnkp (from the
  nfet core, 1.5 um2) into the vbp reference and xsrcn (from the pfet core,
  10.7 um2) into the vbn reference. The common-mode feedback moves only the
  6 of 13 sink units under its control, and its switched-capacitor sense
  leaves a static error equal to the cmc shift that the ratio error needs.
  In this sample the ratio error used up that range. The saved vds and vdsat
  of every OTA device over the ring showed the cascodes 0.24 V into triode.

Fix
  The nfet core and its copies went from w=3 l=0.5 to w=6 l=1, and the pfet
  mirror units from w=10.7 l=1 to w=21.4 l=2, keeping every W/L and current.
  Sample 1 then rang at 2.9986 MHz with no decay, and its output common modes
  during the reset rose from 0.76 V to 0.83 V (ring bench at ss_cold, samples
  1 and 2, with the OTA devices' vds and vdsat saved in a copy of the deck).
