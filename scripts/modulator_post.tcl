# Modulator record to SNDR

lappend auto_path [file dirname [info script]]
package require laoring_measure
package require laoring_blocks

set folder $env(SIGNOFF_DIR)
set settle 32
set record 512

# Read the record
set run [blocks::read_record $folder $env(SIGNOFF_VDD) $settle $record]
set result [dict get $run sndr]
set channel [open [file join $folder codes.txt] w]
puts $channel [join [dict get $run codes] "\n"]
close $channel
puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
puts [format "tone_mhz = %.7f" [expr {[dict get $result tone_hz] / 1e6}]]

# Check the tone before any figure of the record
# The applied tone is -3 dBFS at 3.0703125 MHz, bin 131 of 512.
measure::check_tone $result 12e6 $record 131 -3.0 0.5
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "noise_dbfs = %.3f" [dict get $result noise_dbfs]]

# Report the glitches and o2's common modes at the strobes
# The quantizer bench takes its common modes from these figures.
set glitches [dict get $run glitches]
if {[dict get $glitches count] > 0} {
    puts "code changes in phase 2 at [lrange [dict get $glitches times] 0 19] s"
}
puts "code_glitches = [dict get $glitches count]"
puts [format "o2_cm_low_mv = %.1f" [tcl::mathfunc::min {*}[dict get $run modes]]]
puts [format "o2_cm_high_mv = %.1f" [tcl::mathfunc::max {*}[dict get $run modes]]]

# Report the loop's fit to its equations
set fit [dict get $run fit]
puts [format "loop_residual_mv = %.2f" [expr {1000.0 * [dict get $fit residual_v]}]]
puts [format "loop_ring_mhz = %.6f" [expr {[dict get $fit f_hz] / 1e6}]]
puts [format "loop_decay_per_clock = %.6f" [dict get $fit decay]]
puts "loop_dac_lag = [dict get $fit lag]"

# Report the CPU time per clock
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $log -> seconds]} {
    error "run.log has no transient analysis time"
}
puts [format "cpu_s_per_clock = %.3f" [expr {$seconds / ($settle + $record + 1)}]]
