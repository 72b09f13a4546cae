# CI time from a budget of runs

# Read the budget
# Each line gives a bench, its runs and the seconds of one run in CI, in
# signoff's run order. A line whose bench starts with "after" waits for every
# run above it, as the planted faults and the next configuration do.
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/ci_budget.tcl BUDGET"
    exit 2
}
set channel [open [lindex $argv 0] r]
set lines [split [read $channel] "\n"]
close $channel

# Replay eight runs at a time
set slots [lrepeat 8 0.0]
set barrier 0.0
set total 0.0
puts [format "%-22s %5s %8s %12s %10s" bench runs "s a run" core-seconds "ends at s"]
foreach line $lines {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
        error "budget: unparsed line '$line'"
    }
    lassign $line bench runs seconds
    if {[string match after* $bench]} {
        set barrier [tcl::mathfunc::max {*}$slots]
        set slots [lrepeat 8 $barrier]
    }
    for {set run 0} {$run < $runs} {incr run} {
        set earliest [lsearch -exact -real $slots [tcl::mathfunc::min {*}$slots]]
        lset slots $earliest [expr {[lindex $slots $earliest] + $seconds}]
    }
    set total [expr {$total + $runs * $seconds}]
    puts [format "%-22s %5d %8.0f %12.0f %10.0f" $bench $runs $seconds [expr {$runs * $seconds}] [tcl::mathfunc::max {*}$slots]]
}
puts [format "%d core-seconds, %.0f s (%.1f minutes) on eight cores" [expr {round($total)}] [tcl::mathfunc::max {*}$slots] [expr {[tcl::mathfunc::max {*}$slots] / 60.0}]]
