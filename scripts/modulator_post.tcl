# Modulator record to SNDR

lappend auto_path [file dirname [info script]]
package require laoring_measure

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period [expr {1.0 / 12e6}]
set settle 32
set record 512

# Strobe the latched codes in the middle of phase 2
puts "reading [file join $folder levels.txt]"
set table [measure::read_table [file join $folder levels.txt]]
set names {}
for {set bit 1} {$bit <= 8} {incr bit} {
    lappend names "v(q$bit)"
}
set levels [measure::strobe $table $names [expr {0.75 * $period}] $period [expr {$settle + $record}]]
set codes [lrange [measure::codes_from_levels $levels [expr {$vdd / 2.0}]] $settle end]

# Keep the codes beside the run
set channel [open [file join $folder codes.txt] w]
puts $channel [join $codes "\n"]
close $channel

# Measure the record
set result [measure::sndr $codes 12e6 3e6 150e3]
puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
puts [format "tone_mhz = %.7f" [expr {[dict get $result tone_hz] / 1e6}]]

# Check the tone before any figure of the record
# The applied tone is -3 dBFS at 3.0703125 MHz, bin 131 of 512.
measure::check_tone $result 12e6 $record 131 -3.0 0.5
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "noise_dbfs = %.3f" [dict get $result noise_dbfs]]

# Count code changes in phase 2
puts "reading [file join $folder glitches.txt]"
set table [measure::read_table [file join $folder glitches.txt]]
measure::report_glitches $folder $vdd $table

# Read o2's common mode at the strobes
# The quantizer strobes on the rise of phase 1. The quantizer bench takes its
# common modes from these figures.
set strobes [lrange [measure::at_rising $table {v(xdut.o2p) v(xdut.o2n)} v(xdut.ph1) [expr {$vdd / 2.0}]] $settle end]
if {[llength $strobes] < $record} {
    error "glitches.txt holds [llength $strobes] strobes after the first $settle, not $record"
}
set modes [lmap pair $strobes {expr {500.0 * ([lindex $pair 0] + [lindex $pair 1])}}]
puts [format "o2_cm_low_mv = %.1f" [tcl::mathfunc::min {*}$modes]]
puts [format "o2_cm_high_mv = %.1f" [tcl::mathfunc::max {*}$modes]]

# Report the CPU time per clock
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
if {![regexp {Transient analysis time = ([0-9.eE+-]+)} $log -> seconds]} {
    error "run.log has no transient analysis time"
}
puts [format "cpu_s_per_clock = %.3f" [expr {$seconds / ($settle + $record + 1)}]]
