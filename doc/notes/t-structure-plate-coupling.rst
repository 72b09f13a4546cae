Ring raised by coupling between the T-structure's plates
========================================================

The first drawn core, simulated in the test-mode ring at tt, rang at
3.1024 MHz against 3.0001 MHz for the same schematic without its wire
estimates, 3.4 % high, although the strays that the plan counts (Cp at M and
the capacitance across Cf1 and Cf2) should have lowered it by about 2 %.

Cause
  Every net ran on one long metal3 track of a 1575 um bundle, and the tracks
  of Ca's bottom plate (ba) and Cc's bottom plate (bc) of the same side lay
  side by side, 134 fF apart. In phase 2 that capacitance is charged to J,
  like Ca, and in phase 1 ba returns to vcm while bc joins vg1, so it
  delivers its charge into INT1 as a second, direct T-structure. It added
  about 11 % to the T-structure's 1.22 pF. Crossed couplings across Cf2
  (6.3 fF from o2n to vg2p) and Cf1 (6.9 fF) added to the shift.

Fix
  The second layout gives each bottom-plate net its own metal2 channel beside
  its column with a vss wire between nets, puts a vss shield between unrelated
  vertical wires in the switch row, and places both amplifiers beside the
  array. The ba-bc coupling fell to 1.05 fF, the crossed pairs across Cf1
  and Cf2 to 0.5 to 0.8 fF, and the ring at tt to 2.9338 MHz (-2.2 %), the
  plan's direction. The counts (Ca, Cb, Cc) = (38, 9, 37) then centred it at
  3.0065 MHz at tt, 2.9956 MHz at ss_cold and 2.9964 MHz at ff_hot (ring
  bench, nominal, extracted core).
