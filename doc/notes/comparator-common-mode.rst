Comparator thresholds moved by common mode
==========================================

With vcm 20 to 50 mV high, the quantizer read one LSB too far out on about a
third of the clocks, and the modulator lost its noise shaping (32 dB SNDR at
tt, where the ideal loop gives 52.7 dB for the same record).

Cause
  The preamplifier puts all four inputs (inp with refn, inn with refp) on one
  resistor tail. A common-mode difference between o2 and the ladder taps
  steers the tail current between the signal and reference devices, which
  moves every threshold by 1.6 to 2 mV per mV. The integrators hold o2 at
  vcm, and vcm had drifted away from the ladder's midpoint.

Fix
  vcm was made stiff (see the note on the mid-rail divider), so o2 now sits
  within about 1 mV of the ladder's midpoint at tt. The comparator itself is
  unchanged: a redesign with split pairs failed in the loop (see the note on
  the level-shifted comparator), so its common-mode sensitivity stays an open
  weakness at the corners, where the CMFB leaves the output common mode about
  25 mV off vcm.

Measured at the loop's common modes
  The quantizer bench reads every threshold at the lowest and highest o2
  common mode that the modulator bench shows at the strobes of each corner,
  once on a rising and once on a falling staircase. Nominal runs gave:

  .. list-table::
     :header-rows: 1

     * - Corner
       - o2 common mode
       - Threshold shift, outwards
       - threshold_error
     * - tt
       - 893 to 899 mV
       - 0 to 20 mV
       - 0.10 LSB
     * - ss_cold
       - 864 to 877 mV
       - 40 to 70 mV
       - 0.35 LSB
     * - ff_hot
       - 918 to 924 mV
       - -35 to -40 mV
       - 0.20 LSB

  Each shift is the mean over the eight thresholds, read to the bench's
  20 mV level spacing. With o2 at the ladder's midpoint the same runs read
  0.01 LSB. The rising and falling staircases read every threshold alike at
  every corner. The row threshold_error therefore fails at ss_cold, by about
  0.1 LSB, and is near its limit at ff_hot. The comparator must stop
  following the common mode, or the CMFB must hold o2 within about 10 mV of
  the ladder's midpoint at every corner.
