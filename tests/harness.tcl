# Test harness shared by the test files

set here [file dirname [info script]]
set passed 0
set failed 0
set missed {}

# Load the list of known misses
set known {}
if {[file readable [file join $here known_misses]]} {
    set channel [open [file join $here known_misses]]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
            lappend known [lindex [string trim $line] 0]
        }
    }
    close $channel
}

# Run one case and report it
proc check {name script} {
    global passed failed missed known
    set code [catch {uplevel 1 $script} message]
    if {($code == 0 || $code == 2) && $message eq ""} {
        incr passed
        puts "ok      $name"
    } elseif {[lsearch -exact $known $name] >= 0} {
        lappend missed $name
        puts "miss    $name (listed): $message"
    } else {
        incr failed
        puts "FAILED  $name: $message"
    }
}

# Expect an error whose text matches a pattern
proc must_fail {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![regexp -- $pattern $message]} {
        return "wrong error: $message"
    }
    return ""
}

proc near {value target tolerance what} {
    if {abs($value - $target) > $tolerance} {
        return "$what = $value, expected $target +- $tolerance"
    }
    return ""
}
