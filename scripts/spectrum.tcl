# Code record to a spectrum table

lappend auto_path [file dirname [info script]]
package require laoring_measure

# Read the codes of one modulator run
lassign $argv codes_path table_path
set channel [open $codes_path]
set codes [split [string trim [read $channel]] "\n"]
close $channel
if {[llength $codes] != 512} {
    error "spectrum: $codes_path holds [llength $codes] codes, not 512"
}

# Write bin, frequency and power relative to full scale
set powers [measure::bin_powers $codes]
set full [measure::full_scale_power 512]
set channel [open $table_path w]
puts $channel "# bin f_mhz power_dbfs"
for {set bin 1} {$bin < 256} {incr bin} {
    set power [expr {max([lindex $powers $bin], 1e-30)}]
    puts $channel [format "%d %.6f %.2f" $bin [expr {$bin * 12.0 / 512}] [expr {10.0 * log10($power / $full)}]]
}
close $channel
puts "wrote $table_path"
