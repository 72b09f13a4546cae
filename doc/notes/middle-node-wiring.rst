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

  That left 108 fF (mp) and 118 fF (mn) outside the units, of which 62 and
  70 fF went to vss. Trial extractions put most of it on the metal5 straps
  down the columns, not on the bars or the channel shields:

  ==========================================  ============  ============
  Draw                                        mp (vss)      mn (vss)
  ==========================================  ============  ============
  metal5 straps down every M column           108.1 (61.7)  117.5 (70.3)
  same, no vss lanes in M's channels          105.9 (59.7)  115.4 (68.4)
  same, no dummy row above the array          99.0 (52.4)   108.3 (60.9)
  same, a second bar 4 um above each bar      116.7 (62.6)  126.3 (71.7)
  metal4 links down each M column             65.3 (25.3)   75.3 (35.1)
  same, no vss track outside m in the reset   64.5 (24.2)   74.4 (34.2)
  same, straps cross the dummy row between    68.3 (25.6)   78.1 (35.4)
  its plates
  same, mn bar 10 um higher                   64.5 (24.2)   79.8 (39.6)
  ==========================================  ============  ============

  The channel shields account for about 2 fF a side, so they stay. The
  dummy row above the array costs about 9 fF a side, where the straps cross
  it and beside the top units, and it stays for the edge units' matching.
  A second bar 4 um above each bar added only about 1 fF to vss, but raising
  the mn bar by 10 um added 5.4 fF on mn. Each strap above the array thus
  costs roughly 0.08 fF an um, and a bar's own share is not known, because
  two bars side by side shield each other's fringe.

  A column of eight units drawn alone and extracted flat in Magic gave
  6.78 fF to the substrate with the metal5 strap and 3.37 fF with metal4
  links, about 0.4 fF less for every row.

  M's plates are therefore linked on metal4 in the row gaps, across the
  empty slots of the Cb columns, and metal5 starts at the top plate of each
  column. Shortening the mn straps' metal4 step under the mp bar gave no
  change (75.9 fF on mn), and so did raising the mn reset block to its bar
  (73.5 fF on mn, 10 um taller), so both were dropped. Crossing the dummy
  row over its metal3 between plates, with a metal5 jog to get there, cost
  more than it saved. The reset block no longer has a vss track outside m.

  With M at 64.5 fF (mp) and 74.4 fF (mn), the ring bench at tt, 27 C,
  nominal reads 3.0299 MHz, against 3.0201 MHz on 866264f, and M's wiring
  scaled by 0.8 and 1.2 moves it by +0.092 % and -0.089 %.

  Note that a unit inside a column extracts at about 0.26 fF to the
  substrate, not the 0.59 fF of a lone unit that the wiring figure takes
  out. The figures are comparable with one another but not with the plan.

Runs
  ``make extraction`` and ``tclsh scripts/node_wiring.tcl
  build/extracted/resonator_merged.spice`` on the draw of 0f8881b, of
  866264f, of 01d4714 and of 3621b12, on trials of 866264f with the bars
  3.5 um apart, without M's vss lanes, without the dummy row above the
  array and with a second bar, and on trials of 01d4714 and 3621b12 with the
  other changes named above. The trials were not kept. The column of eight
  units was drawn from the kit's 6 um unit and extracted flat with
  ``extract all``. The ring figures are ``signoff sim signoff/laoring.toml
  ring --corner tt --at temp=27 --samples 0`` and ``make ring-wiring`` on
  the extraction of 3621b12.
