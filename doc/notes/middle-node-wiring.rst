Wiring on the T-structure's middle node
=======================================

The middle node M (mp and mn) carried 131 fF to vss and 53 fF to vcm a side
in the extraction. This wiring is in parallel with Cb, which has ten units,
and it does not follow the MIM corner. Adding 37 fF a side to the extracted
netlist moved every tt ring sample by -0.335 %.

Cause
  M's reset switches were placed in the core's switch row, so mp and mn ran
  as tracks in the routing bundle, between vss shields, to reach them. A
  lone unit's own 0.59 fF to the substrate and 3.65 fF to its bottom plate
  account for only part of the rest.

Fix
  M now stays in the array. Its column straps run on metal5 over M's own top
  plates and join on one metal5 bar a side above the dummy ring. Each reset
  switch is a small block beside the array's top corner, directly under its
  bar. Bars placed 3.5 um apart coupled mp to mn by 15.6 fF, so they are
  10.5 um apart, where the coupling is 1.7 fF.

  M's wiring outside its units is still 108 fF (mp) and 118 fF (mn), of
  which 62 and 70 fF go to vss. Each bar adds about 17 fF over 250 um, and
  the straps add about 2 fF a column where they cross the dummy ring. Most
  of the remainder is each unit's fringe to the vss shields of the
  bottom-plate channels, which the bundle did not cause and the new draw
  does not remove.

Runs
  ``make extraction`` and ``tclsh scripts/node_wiring.tcl
  build/extracted/resonator_merged.spice`` on the draw of 0f8881b and of
  866264f, and on a trial of 866264f with the bars 3.5 um apart.
