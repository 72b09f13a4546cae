# Wiring of the T-structure's middle node

if {[llength $argv] ni {1 3}} {
    puts stderr "usage: tclsh node_wiring.tcl EXTRACTED \[FACTOR SCALED\]"
    exit 2
}
lassign $argv extracted factor scaled
set nodes {mp mn}

# Each unit's own capacitance is not wiring
# These are Magic's extraction of one 6 um by 6 um cap_mim_m3_1 alone, from
# the top plate to its bottom plate and to the substrate (vss here).
set unit_plates 3.65e-15
set unit_substrate 0.59e-15

# Read the netlist, joining continuation lines
source [file join [file dirname [info script]] netlist.tcl]
set lines [read_netlist $extracted]

# Sum each node's capacitance by net and count its units
array set total {}
array set units {}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields name first second value
    if {[string match -nocase "c*" $name] && [llength $fields] == 4} {
        foreach node $nodes {
            if {$first eq $node || $second eq $node} {
                set other [expr {$first eq $node ? $second : $first}]
                set total($node,$other) [expr {[info exists total($node,$other)] ? $total($node,$other) + $value : $value}]
            }
        }
    } elseif {[string match -nocase "x*" $name] && [lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
        if {$first in $nodes} {
            incr units($first,$second)
            incr units($first,vss)
        }
    }
}

# Take each unit's own share out of a node's capacitance to one net
proc own_share {node other} {
    global units unit_plates unit_substrate
    if {![info exists units($node,$other)]} {return 0.0}
    if {$other eq "vss"} {return [expr {$units($node,vss) * $unit_substrate}]}
    return [expr {$units($node,$other) * $unit_plates}]
}

# Report the wiring by net, largest first
if {$factor eq ""} {
    foreach node $nodes {
        set rows {}
        set sum 0.0
        foreach key [array names total $node,*] {
            set other [lindex [split $key ,] 1]
            set wiring [expr {$total($key) - [own_share $node $other]}]
            lappend rows [list $other $total($key) $wiring]
            set sum [expr {$sum + $wiring}]
        }
        puts [format "node_wiring: %s %.1f fF of wiring outside its units" $node [expr {$sum * 1e15}]]
        foreach row [lsort -real -decreasing -index 2 $rows] {
            lassign $row other all wiring
            if {abs($wiring) < 0.5e-15} continue
            puts [format "node_wiring:   to %-6s %7.2f fF extracted, %7.2f fF wiring" $other [expr {$all * 1e15}] [expr {$wiring * 1e15}]]
        }
    }
    exit
}

# Write a copy with the nodes' wiring scaled
# Each capacitor keeps its units' own share and scales the rest. One between
# the two nodes is scaled once.
set channel [open $scaled w]
puts $channel "* [file tail $extracted] with the wiring of [join $nodes { and }] scaled by $factor"
set changed 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields name first second value
    set node [lsearch -inline $nodes $first]
    if {$node eq ""} {set node [lsearch -inline $nodes $second]}
    if {![string match -nocase "c*" $name] || [llength $fields] != 4 || $node eq ""} {
        puts $channel $line
        continue
    }
    set other [expr {$first eq $node ? $second : $first}]
    set all $total($node,$other)
    set own [own_share $node $other]
    set ratio [expr {($own + $factor * ($all - $own)) / $all}]
    puts $channel [format "%s %s %s %.6g" $name $first $second [expr {$value * $ratio}]]
    incr changed
}
close $channel
puts "node_wiring: $changed capacitors scaled by $factor into $scaled"
