# Strobed ring to frequency

lappend auto_path [file dirname [info script]]
package require laoring_measure

set folder $env(SIGNOFF_DIR)
set period [expr {1.0 / 12e6}]

# Strobe J mid phase 1, while INT2 holds, from two clocks after the kick
puts "reading [file join $folder ring.txt]"
set table [measure::read_table [file join $folder ring.txt]]
set samples [join [measure::strobe $table {j} [expr {3.25 * $period}] $period 24]]

set result [measure::ring $samples 12e6 24]
puts [format "f_ring_mhz = %.6f" [expr {[dict get $result f_hz] / 1e6}]]
puts [format "decay_per_clock = %.6f" [dict get $result decay]]
puts [format "ring_peak_v = %.4f" [tcl::mathfunc::max {*}[lmap value $samples {expr {abs($value)}}]]]

# Count code changes in phase 2
measure::report_glitches $folder $env(SIGNOFF_VDD)
