Title line of an included cell
==============================

A bench failed with a syntax error on the first line of the quantizer cell.

Cause
  A parent cell (resonator, quantizer, laoring) is read into the bench with
  .include, which keeps its first line as a netlist line, not a title.

Fix
  Every cell file begins with its title as a comment line.
