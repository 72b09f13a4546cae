package ifneeded laoring_measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded laoring_model 1.0 [list source [file join $dir model.tcl]]
package ifneeded laoring_blocks 1.0 [list source [file join $dir blocks.tcl]]
