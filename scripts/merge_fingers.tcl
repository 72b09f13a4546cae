# Merge parallel transistor fingers

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED MERGED"
    exit 2
}
lassign $argv extracted merged

# Read the netlist, joining continuation lines
source [file join [file dirname [info script]] netlist.tcl]
set lines [read_netlist $extracted]

# Group the fingers
# Magic writes each finger as a device of its own. Fingers with the same gate,
# bulk, model, length and width between the same two nets become one device
# with nf fingers, as in the schematic, so a simulation evaluates one model and
# draws one mismatch sample for it.
set order {}
array set groups {}
set kept {}
set fingers 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    set model [lindex $fields 5]
    if {![string match -nocase "x*" [lindex $fields 0]] || ![string match "sky130_fd_pr__*fet*" $model]} {
        lappend kept [list line $line]
        continue
    }
    lassign $fields name drain gate source bulk
    array unset parameter
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            error "merge_fingers: cannot read '$field' in: $line"
        }
        set parameter($key) $value
    }
    foreach key {w l ad as pd ps} {
        if {![info exists parameter($key)]} {
            error "merge_fingers: no $key in: $line"
        }
    }
    if {[info exists parameter(nf)] || [info exists parameter(m)]} {
        error "merge_fingers: a device already has nf or m: $line"
    }
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk $parameter(l) $parameter(w) {*}$ends]
    if {![info exists groups($key)]} {
        lappend order $key
        lappend kept [list device $key]
        set groups($key) [list $name $drain $source 0 0.0 0.0 0.0 0.0 0.0]
    }
    lassign $groups($key) first first_drain first_source count width ad as pd ps

    # Keep each diffusion with the net it belongs to
    if {$drain eq $first_drain} {
        set ad [expr {$ad + $parameter(ad)}]
        set pd [expr {$pd + $parameter(pd)}]
        set as [expr {$as + $parameter(as)}]
        set ps [expr {$ps + $parameter(ps)}]
    } else {
        set ad [expr {$ad + $parameter(as)}]
        set pd [expr {$pd + $parameter(ps)}]
        set as [expr {$as + $parameter(ad)}]
        set ps [expr {$ps + $parameter(pd)}]
    }
    set groups($key) [list $first $first_drain $first_source [incr count] \
        [expr {$width + $parameter(w)}] $ad $as $pd $ps]
    incr fingers
}

# Write the netlist back
set channel [open $merged w]
puts $channel "* [file tail $extracted] with parallel fingers merged by merge_fingers.tcl"
foreach entry $kept {
    lassign $entry kind value
    if {$kind eq "line"} {
        puts $channel $value
        continue
    }
    lassign $value model gate bulk length
    lassign $groups($value) name drain source count width ad as pd ps
    puts $channel [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
        $name $drain $gate $source $bulk $model $ad $pd $as $ps $width $length $count]
}
close $channel
puts "merge_fingers: $fingers fingers into [llength $order] devices"
