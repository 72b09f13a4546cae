# Integrator loop gains

lappend auto_path [file join [file dirname [info script]] .. scripts]
package require laoring_measure
package require laoring_blocks

set root [pwd]
set folder $env(SIGNOFF_DIR)
set cells [file join $root cells]

# Stop with a message
proc fail {message} {
    puts stderr "stability: $message"
    exit 1
}

# Read a netlist into its subcircuits
# Returns a dict from each subcircuit's name to its ports and element lines,
# all in lower case, with continuations joined and comments dropped.
proc read_netlist {path} {
    if {![file readable $path]} {
        fail "no netlist $path"
    }
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel

    set lines {}
    foreach line [split $text "\n"] {
        regsub {\s\$.*$} $line {} line
        regsub {\s;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path begins with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set circuits {}
    set name ""
    foreach line $lines {
        regsub -all {\s*=\s*} $line {=} line
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    fail "$path nests subcircuit [lindex $words 1] in $name"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                if {[lsearch -glob $ports *=*] >= 0} {
                    fail "$path gives subcircuit $name parameters, which this bench cannot flatten"
                }
                dict set circuits $name [dict create ports $ports elements {}]
            }
            .ends {
                set name ""
            }
            .* {
                if {$name ne ""} {
                    fail "$path holds '$line' inside subcircuit $name"
                }
            }
            default {
                if {$name ne ""} {
                    dict with circuits $name {
                        lappend elements $words
                    }
                }
            }
        }
    }
    return $circuits
}

# Split an element into name, nodes and the rest
proc split_element {words} {
    set name [lindex $words 0]
    switch -- [string index $name 0] {
        x {
            set last [expr {[llength $words] - 1}]
            while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
                incr last -1
            }
            set nodes [lrange $words 1 $last-1]
            set rest [lrange $words $last end]
        }
        c - r - l - d {
            set nodes [lrange $words 1 2]
            set rest [lrange $words 3 end]
        }
        m {
            set nodes [lrange $words 1 4]
            set rest [lrange $words 5 end]
        }
        default {
            fail "cannot read element '$words'"
        }
    }
    if {[llength $nodes] == 0 || [llength $rest] == 0} {
        fail "cannot read element '$words'"
    }
    return [list $name $nodes $rest]
}

# Flatten one subcircuit into kit devices
# Inner nets of an instance x1 become x1_net, as in the layout's extraction.
proc flatten {circuits circuit netmap prefix} {
    set flat {}
    foreach words [dict get $circuits $circuit elements] {
        lassign [split_element $words] name nodes rest
        set mapped {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend mapped [dict get $netmap $node]
            } elseif {$node eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped "$prefix$node"
            }
        }
        set model [lindex $rest 0]
        if {[string index $name 0] eq "x" && [dict exists $circuits $model]} {
            set ports [dict get $circuits $model ports]
            if {[llength $ports] != [llength $mapped]} {
                fail "$name gives [llength $mapped] nodes to $model, which has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            lappend flat {*}[flatten $circuits $model $inner "$prefix${name}_"]
        } else {
            set label $name
            if {$prefix ne ""} {
                set label "[string index $name 0]_$prefix$name"
            }
            lappend flat [list $label $mapped $rest]
        }
    }
    return $flat
}

# Tell whether an element is a MOSFET
proc is_mosfet {element} {
    lassign $element name nodes rest
    set kind [string index $name 0]
    return [expr {$kind eq "m" || ($kind eq "x" && [regexp {fet} [lindex $rest 0]] && [llength $nodes] == 4)}]
}

# Open the resonator's loops at its gates
# Every MOSFET gate on a break net moves to NET_gate, and the new nets and
# the inner break nets become ports of resonator_open.
proc open_loops {circuits cell breaks} {
    if {![dict exists $circuits $cell]} {
        fail "the netlist holds no subcircuit $cell"
    }
    set ports [dict get $circuits $cell ports]
    set netmap {}
    foreach port $ports {
        dict set netmap $port $port
    }
    set flat [flatten $circuits $cell $netmap ""]

    set nets {}
    foreach element $flat {
        foreach node [lindex $element 1] {
            dict set nets $node 1
        }
    }
    set moved {}
    foreach net $breaks {
        if {![dict exists $nets $net]} {
            fail "the $cell netlist has no net $net"
        }
        dict set moved $net 0
    }

    set opened {}
    foreach element $flat {
        if {[is_mosfet $element]} {
            set gate [lindex $element 1 1]
            if {[dict exists $moved $gate]} {
                lset element 1 1 "${gate}_gate"
                dict incr moved $gate
            }
        }
        lappend opened $element
    }
    dict for {net count} $moved {
        if {$count == 0} {
            fail "no MOSFET gate sits on $net"
        }
        puts "moved $count gate[expr {$count == 1 ? "" : "s"}] off $net"
    }

    set extra {}
    foreach net $breaks {
        if {[lsearch -exact $ports $net] < 0} {
            lappend extra $net
        }
    }
    foreach net $breaks {
        lappend extra "${net}_gate"
    }
    return [dict create ports $ports extra $extra elements $opened nets [dict keys $nets]]
}

# Write resonator_open
# Every inner net gets 1 TOhm to vcm, because plates that a held phase
# leaves floating have no operating point otherwise.
proc write_open {path opened} {
    set channel [open $path w]
    puts $channel "* Resonator with its loops opened at the gates"
    puts $channel ".subckt resonator_open [dict get $opened ports] [dict get $opened extra]"
    foreach element [dict get $opened elements] {
        lassign $element name nodes rest
        puts $channel "$name $nodes $rest"
    }
    set index 0
    foreach net [dict get $opened nets] {
        if {$net ne "0" && [lsearch -exact [dict get $opened ports] $net] < 0} {
            puts $channel "rfloat_[incr index] $net vcm 1t"
        }
    }
    puts $channel ".ends resonator_open"
    close $channel
}

# Connect the opened resonator
# Ports are matched by name, since only the names are sure to survive extraction.
proc resonator_line {opened} {
    set known {vdd vg1p vg1n o1p o1n o2p o2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbn vbp vbcn vbcp vbref}
    set nodes {}
    foreach port [dict get $opened ports] {
        switch -- $port {
            vss - int_rst {
                lappend nodes 0
            }
            default {
                if {[lsearch -exact $known $port] < 0} {
                    fail "the resonator has a port $port that this bench does not drive"
                }
                lappend nodes $port
            }
        }
    }
    return "xres $nodes [dict get $opened extra] resonator_open"
}

# Write one phase setup's deck
proc write_setup {path header open phase opened} {
    global cells
    set high {ph1 ph1e ph2b ph2eb}
    if {$phase == 2} {
        set high {ph2 ph2e ph1b ph1eb}
    }

    set channel [open $path w]
    puts $channel "Integrator loop gains, phase $phase levels"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$open\""
    foreach cell {bias refs sampler dac quantizer comparator} {
        puts $channel ".include \"[file join $cells $cell.spice]\""
    }
    puts $channel "
* supply, references, bias
vdd vdd 0 {vdd}
vrefp refpsrc 0 1.3
vrefn refnsrc 0 0.5
rrefp refpsrc refp 50
rrefn refnsrc refn 50
xrefs vdd 0 refp refn vcm refs
xbias vdd 0 vcm vbn vbp vbcn vbcp vbref bias

* phase lines held"
    foreach line {ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb} {
        set level [expr {[lsearch -exact $high $line] >= 0 ? "{vdd}" : "0"}]
        puts $channel "v$line $line 0 $level"
    }
    puts $channel "
* resonator
[resonator_line $opened]

* sampler and DAC at mid-scale on vg1
rinp inp vcm 1.5k
rinn inn vcm 1.5k
xsampler vdd 0 inp inn vg1p vg1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 sampler
xdac vdd 0 0 0 0 0 vdd vdd vdd vdd 0 0 refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dac

* Hold the quantizer in reset in both setups. Its preamplifier, which alone
* loads o2, is static, and a latch held in evaluation has only a metastable
* operating point.
xquantizer vdd 0 o2p o2n refp refn 0 q8 q7 q6 q5 q4 q3 q2 q1 quantizer"
    foreach bit {1 2 3 4 5 6 7 8} {
        puts $channel "cq$bit q$bit 0 10f"
    }

    foreach k {1 2} {
        puts $channel "
* INT$k probes, differential at the input gates and common mode at the sink gates
vdp$k vg${k}p_gate vg${k}p dc 0 ac 0
vdn$k vg${k}n_gate vg${k}n dc 0 ac 0 180
idp$k 0 vg${k}p dc 0 ac 0
idn$k 0 vg${k}n dc 0 ac 0 180
vcc$k cmc${k}_gate cmc$k dc 0 ac 0
icc$k 0 cmc$k dc 0 ac 0

* INT$k closed for DC only
lsp$k o${k}p vg${k}p 1g
lsn$k o${k}n vg${k}n 1g

* INT$k common-mode servo
* The sense capacitors have no DC path, so cmc$k is set to the output common
* mode less vcm plus vbref, the level that the refresh capacitors hold.
ecmp$k cmp$k 0 o${k}p 0 0.5
ecmn$k cmo$k cmp$k o${k}n 0 0.5
ecmr$k cmx$k cmo$k vbref vcm 1
lcm$k cmx$k cmc$k 1g
.nodeset v(o${k}p)=0.9 v(o${k}n)=0.9 v(vg${k}p)=0.9 v(vg${k}n)=0.9 v(cmc$k)=0.8"
    }

    puts $channel "
.control
set wr_singlescale
set wr_vecnames
save v(vg1p) v(vg1n) v(vg2p) v(vg2n) v(cmc1) v(cmc2) i(vdp1) i(vdn1) i(vdp2) i(vdn2) i(vcc1) i(vcc2)"
    foreach k {1 2} {
        # Take the differential returns from both sides
        # A drawn core is not exactly symmetric, so one side alone also
        # carries the common mode that the differential probes stir up.
        foreach {loop voltages currents node probe} [list \
                dm "vdp$k vdn$k" "idp$k idn$k" "(v(vg${k}p) - v(vg${k}n)) / 2" "(i(vdp$k) - i(vdn$k)) / 2" \
                cm "vcc$k" "icc$k" "v(cmc$k)" "i(vcc$k)"] {
            set stem "int${k}_${loop}_phase$phase"
            puts $channel "
* INT$k $loop, voltage then current
[join [lmap source $voltages {string cat "alter @$source\[acmag\] = 1"}] "\n"]
ac dec 40 1k 10g
let re = real($node)
let im = imag($node)
wrdata ${stem}_v.txt re im
[join [lmap source $voltages {string cat "alter @$source\[acmag\] = 0"}] "\n"]
[join [lmap source $currents {string cat "alter @$source\[acmag\] = 1"}] "\n"]
ac dec 40 1k 10g
let re = real($probe)
let im = imag($probe)
wrdata ${stem}_i.txt re im
[join [lmap source $currents {string cat "alter @$source\[acmag\] = 0"}] "\n"]"
        }
    }
    puts $channel ".endc
.end"
    close $channel
}

# Run one deck and check its log
proc simulate {deck} {
    if {[catch {blocks::simulate $deck} message]} {
        fail $message
    }
}

# Read one probe run
proc read_probe {path} {
    if {[catch {measure::read_table $path} table]} {
        fail $table
    }
    set points [lmap re [measure::column $table re] im [measure::column $table im] {list $re $im}]
    return [list [measure::column $table frequency] $points]
}

# Open the resonator's loops
set netlist $env(SIGNOFF_NETLIST)
puts "reading $netlist"
set circuits [read_netlist $netlist]
set opened [open_loops $circuits resonator {vg1p vg1n vg2p vg2n cmc1 cmc2}]
set open [file join $folder resonator_open.spice]
write_open $open $opened
puts "wrote $open, [llength [dict get $opened elements]] elements"

# Simulate both phase setups
cd $folder
foreach phase {1 2} {
    set deck [file join $folder phase$phase.sp]
    write_setup $deck $env(SIGNOFF_HEADER) $open $phase $opened
    simulate $deck
}

# Simulate the open-loop gain fixture
# The extracted core holds no ota subcircuit, so the schematic's stands in there.
if {[dict exists $circuits ota] && [dict exists $circuits cmfb]} {
    puts "taking the ota and cmfb of the netlist for the open-loop gain"
    set library [list $netlist [file join $cells bias.spice]]
} else {
    puts "taking the schematic ota and cmfb for the open-loop gain"
    set library [lmap cell {ota cmfb bias} {file join $cells $cell.spice}]
}
set deck [file join $folder gain.sp]
blocks::write_gain $deck $env(SIGNOFF_HEADER) $library
simulate $deck

# Judge each loop in each setup
set figures {}
foreach k {1 2} {
    foreach loop {dm cm} {
        foreach phase {1 2} {
            set stem "int${k}_${loop}_phase$phase"
            lassign [read_probe [file join $folder ${stem}_v.txt]] frequencies voltage
            lassign [read_probe [file join $folder ${stem}_i.txt]] current_frequencies current
            if {$frequencies ne $current_frequencies} {
                fail "$stem: the two probe runs have different sweeps"
            }
            if {[catch {measure::margin $frequencies [measure::tian $voltage $current]} result]} {
                fail "$stem: $result"
            }
            if {[dict get $result refused] ne ""} {
                puts "INT$k $loop in phase $phase is refused: [dict get $result refused]"
            } else {
                puts [format "INT%d %s in phase %d crosses at %.1f MHz" $k $loop $phase [expr {[dict get $result crossover_hz] / 1e6}]]
            }
            dict set figures $stem $result
        }
    }
}

# Print the margins and loop gains
foreach k {1 2} {
    foreach loop {dm cm} {
        set margins {}
        set gains {}
        foreach phase {1 2} {
            set result [dict get $figures int${k}_${loop}_phase$phase]
            lappend margins [dict get $result pm_deg]
            lappend gains [dict get $result low_db]
        }
        puts [format "pm_int%d_%s_deg = %.2f" $k $loop [tcl::mathfunc::min {*}$margins]]
        puts [format "loop_gain_int%d_%s_1k_db = %.2f" $k $loop [tcl::mathfunc::min {*}$gains]]
    }
}
foreach k {1 2} {
    foreach loop {dm cm} {
        foreach phase {1 2} {
            set result [dict get $figures int${k}_${loop}_phase$phase]
            puts [format "pm_int%d_%s_phase%d_deg = %.2f" $k $loop $phase [dict get $result pm_deg]]
            puts [format "loop_gain_int%d_%s_phase%d_1k_db = %.2f" $k $loop $phase [dict get $result low_db]]
        }
    }
}

# Print the settling of each integrating setup
# INT1 integrates in phase 1 and INT2 in phase 2.
foreach {k phase} {1 1 2 2} {
    set crossover [dict get $figures int${k}_dm_phase$phase crossover_hz]
    if {$crossover <= 0.0} {
        puts "INT$k has no crossover in its integrating setup, so tau_int${k}_ns is not printed"
        continue
    }
    puts [format "tau_int%d_ns = %.3f" $k [expr {1e9 / (2.0 * acos(-1.0) * $crossover)}]]
}

# Print the open-loop gain
if {[catch {measure::read_table [file join $folder gain.txt]} table]} {
    fail $table
}
set mid [lindex [measure::column $table gain_mid] 0]
set swing [lindex [measure::column $table gain_swing] 0]
puts [format "a0_db = %.2f" [expr {min($mid, $swing)}]]
puts [format "a0_mid_db = %.2f" $mid]
