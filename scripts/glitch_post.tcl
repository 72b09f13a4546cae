# Quantizer code changes in phase 2

lappend auto_path [file dirname [info script]]
package require laoring_measure

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Count changes while the DAC follows q
set path [file join $folder glitches.txt]
puts "reading $path"
set names {}
for {set bit 1} {$bit <= 8} {incr bit} {
    lappend names "v(q$bit)"
}
set result [measure::glitches [measure::read_table $path] $names v(xdut.ph2) [expr {$vdd / 2.0}]]
if {[dict get $result count] > 0} {
    puts "code changes in phase 2 at [lrange [dict get $result times] 0 19] s"
}
puts "code_glitches = [dict get $result count]"
