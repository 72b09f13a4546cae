# Test-mode code against the ring

lappend auto_path [file dirname [info script]]
package require laoring_measure

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period [expr {1.0 / 12e6}]

# Read the code that the logic reported
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
if {![regexp -line {^code = (-?[0-9.eE+-]+)\s*$} $log -> code]} {
    error "run.log has no code"
}
set code [expr {round($code)}]

# Find the end of the kick
puts "reading [file join $folder ring.txt]"
set table [measure::read_table [file join $folder ring.txt]]
set times [measure::column $table time]
set kick [measure::column $table v(kick)]
set kick_end {}
set high 0
foreach time $times level $kick {
    if {$level > $vdd / 2.0} {
        set high 1
    } elseif {$high} {
        set kick_end $time
        set high 0
    }
}
if {$kick_end eq {}} {
    error "ring.txt has no kick"
}

# Strobe J mid phase 1 over the acquisition
# The logic waits 8 clocks after the kick and then acquires 256.
set first [expr {(ceil($kick_end / $period) + 8.25) * $period}]
set samples [join [measure::strobe $table {j} $first $period 256]]
set result [measure::ring $samples 12e6]
set f_ring [dict get $result f_hz]

# Compare with the code of that frequency
# One code is 0.125 % of fs/4.
set code_of_ring [expr {($f_ring / 3e6 - 1.0) / 0.00125}]
puts [format "f_ring_acquired_mhz = %.6f" [expr {$f_ring / 1e6}]]
puts [format "code_of_ring = %.3f" $code_of_ring]
puts [format "code_error = %.3f" [expr {$code - $code_of_ring}]]

# Count code changes in phase 2
measure::report_glitches $folder $vdd
