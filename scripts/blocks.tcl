# Laoring block runs for the loop model

package require laoring_measure
package provide laoring_blocks 1.0

namespace eval ::blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period [expr {1.0 / 12e6}]
    variable boltzmann 1.380649e-23
}

# Stop a block run with a message
proc ::blocks::fail {message} {
    error "blocks: $message"
}

# Run one deck and check its log
proc ::blocks::simulate {deck} {
    set log [file rootname $deck].log
    puts "running [file tail $deck]"
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on [file tail $deck]: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|singular matrix|timestep too small|aborted|no convergence|is not a valid|undefined|unable to open|cannot open|no such vector} $line]} {
            fail "[file tail $deck]: $line (see $log)"
        }
    }
    puts [format "%s ran in %.1f s" [file tail $deck] [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $text
}

# Read the printed values of a log
# ngspice prints a device parameter as "name = value".
proc ::blocks::printed {text name} {
    set pattern "(?n)^\\s*[string map {[ \\[ ] \\] . \\. @ @} $name]\\s*=\\s*(\\S+)"
    if {![regexp -- $pattern $text -> value] || ![string is double -strict $value]} {
        fail "the log prints no value of $name"
    }
    return $value
}

# Read the element lines of a subcircuit
# Returns each line inside the subcircuit as a list of lower-case words.
proc ::blocks::subckt_lines {netlist circuit} {
    if {![file readable $netlist]} {
        fail "no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [string tolower [read $channel]]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $circuit}]
            }
            .ends {
                set inside 0
            }
            default {
                if {$inside} {
                    lappend lines $words
                }
            }
        }
    }
    return $lines
}

# Sum a net's strays in a subcircuit
# Adds every capacitor on the net whose other node is not in skip.
proc ::blocks::stray {netlist circuit net skip} {
    set total 0.0
    foreach words [subckt_lines $netlist $circuit] {
        if {![string match c* [lindex $words 0]] || [llength $words] != 4} {
            continue
        }
        lassign [lrange $words 1 3] first second value
        if {$first eq $net && $second ni $skip || $second eq $net && $first ni $skip} {
            if {![string is double -strict $value]} {
                fail "the stray [lindex $words 0] of $net has the value '$value'"
            }
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Find the MIM units of a subcircuit
# Returns a dict from each instance name to its two nodes.
proc ::blocks::mim_units {netlist circuit} {
    set units {}
    foreach words [subckt_lines $netlist $circuit] {
        if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict set units [lindex $words 0] [lrange $words 1 2]
        }
    }
    if {[dict size $units] == 0} {
        fail "$netlist holds no MIM unit in subcircuit $circuit"
    }
    return $units
}

# Write the loop run
# The whole circuit in test mode, instantiated exactly as the modulator bench
# instantiates it, so that a seed draws the same mismatch as in a transistor
# record. The run starts in reset at the running common modes, as the ring
# bench does, kicks in the first clock and strobes J mid phase 1 from 3.25
# clocks on.
proc ::blocks::write_loop {path header netlist strobes probes} {
    variable root
    set clocks [expr {3.25 + $strobes}]
    set channel [open $path w]
    puts $channel "Laoring loop in test mode"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ".include \"[file join $root cells laoring.spice]\""
    puts $channel ".include \"[file join $root cells quantizer.spice]\""
    puts $channel "
.param period=83.333333n
.param emf_peak=0
.param f_tone=3.0703125meg
.param tone_phase=0
.include \"[file join $root benches board.inc]\"

* test sequence, 2 ns after the clock edges as the logic's buffers drive it
vtest test_en 0 {vdd}
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vkick kick_source 0 pwl(0 0 2n 0 2.2n {vdd} {period+2n} {vdd} {period+2.2n} 0)
rreset reset_source int_rst 100
rkick kick_source kick 100

xdut vdd vss inp inn refp refn clk test_en int_rst kick q8 q7 q6 q5 q4 q3 q2 q1 laoring

* start in reset at the running common modes
* The CMFB's sense capacitors give cmc no DC path, so the outputs start at
* vcm and cmc at vbref of a first operating point.
.param common_start={vdd/2} bias_start=0.7
.ic v(xdut.o1p)={common_start} v(xdut.o1n)={common_start}
.ic v(xdut.o2p)={common_start} v(xdut.o2n)={common_start}
.ic v(xdut.xresonator.cmc1)={bias_start} v(xdut.xresonator.cmc2)={bias_start}

.options klu trtol=20
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.ph1) v(xdut.ph2) v(xdut.vcm) v(xdut.vbref)
.tran {period/4} {$clocks*period} 0 1n

.control
op
let common_op = v(xdut.vcm)
let bias_op = v(xdut.vbref)
alterparam common_start = \$&common_op
alterparam bias_start = \$&bias_op
reset
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(xdut.ph1) v(xdut.ph2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)"
    foreach probe $probes {
        puts $channel "print $probe"
    }
    puts $channel ".endc
.end"
    close $channel
}

# Read the settling of one integrator
# In each integrating phase the output is read at three equally spaced times
# after the step has slewed and the steepest slope is kept. For an output that
# settles as v(t) = v_end - d exp(-t/tau), three points a spacing s apart give
# tau = s / ln((v2 - v1)/(v3 - v2)). Returns the median tau, the steepest
# slope in V/ns and the phase's width between the phase edges.
proc ::blocks::settling {table phase plus minus vdd} {
    set times [measure::column $table time]
    set gate [measure::column $table $phase]
    set output [lmap p [measure::column $table $plus] n [measure::column $table $minus] {expr {$p - $n}}]
    set half [expr {$vdd / 2.0}]

    # Find the phase's windows
    set windows {}
    set start -1
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [expr {[lindex $gate $index-1] > $half}]
        set after [expr {[lindex $gate $index] > $half}]
        if {!$before && $after} {
            set start [lindex $times $index]
        } elseif {$before && !$after && $start >= 0} {
            lappend windows [list $start [lindex $times $index]]
        }
    }
    if {[llength $windows] < 4} {
        fail "$phase has [llength $windows] whole windows, too few to read settling"
    }

    set taus {}
    set slope 0.0
    set widths {}
    foreach window $windows {
        lassign $window start end
        lappend widths [expr {($end - $start) * 1e9}]
        set first [measure::interpolate $times $output $start]
        set last [measure::interpolate $times $output $end]
        set step [expr {abs($last - $first)}]

        # Take the steepest slope over the window
        for {set index 1} {$index < [llength $times]} {incr index} {
            set t [lindex $times $index]
            if {$t <= $start || $t > $end} {
                continue
            }
            set dt [expr {($t - [lindex $times $index-1]) * 1e9}]
            if {$dt > 0.05} {
                set rate [expr {abs([lindex $output $index] - [lindex $output $index-1]) / $dt}]
                set slope [expr {max($slope, $rate)}]
            }
        }

        # Read tau from three points where the error is still well above the
        # simulator's tolerance, which needs a step of at least 100 mV.
        if {$step < 0.1} {
            continue
        }
        set spacing [expr {($end - $start) / 6.0}]
        set v1 [measure::interpolate $times $output [expr {$start + 1.0 * $spacing}]]
        set v2 [measure::interpolate $times $output [expr {$start + 2.0 * $spacing}]]
        set v3 [measure::interpolate $times $output [expr {$start + 3.0 * $spacing}]]
        set ratio [expr {($v2 - $v1) == 0.0 ? 0.0 : ($v3 - $v2) / ($v2 - $v1)}]
        if {$ratio > 0.0 && $ratio < 1.0} {
            lappend taus [expr {-$spacing * 1e9 / log($ratio)}]
        }
    }
    if {[llength $taus] < 3} {
        fail "$plus settled exponentially in [llength $taus] windows, too few to read tau"
    }
    set taus [lsort -real $taus]
    set widths [lsort -real $widths]
    return [dict create \
        tau_ns [lindex $taus [expr {[llength $taus] / 2}]] \
        slope_v_per_ns $slope \
        width_ns [lindex $widths [expr {[llength $widths] / 2}]] \
        windows [llength $taus]]
}

# Write the open-loop gain fixture
# Two copies of the OTA with its CMFB sit in unity feedback for DC, one with
# its outputs at mid-rail and one with them 0.35 V apart. The noise run
# refers the mid-rail copy's output noise at 3 MHz to its differential input.
proc ::blocks::write_gain {path header library} {
    set channel [open $path w]
    puts $channel "OTA open-loop gain"
    puts $channel ".include \"$header\""
    foreach file $library {
        puts $channel ".include \"$file\""
    }
    puts $channel "
vdd vdd 0 {vdd}"
    foreach {copy offset} {mid 0 swing 0.35} {
        puts $channel "
* outputs $offset V off mid-rail
vcm_$copy vcm_$copy 0 0.9
xbias_$copy vdd 0 vcm_$copy vbn_$copy vbp_$copy vbcn_$copy vbcp_$copy vbref_$copy bias
xota_$copy vdd 0 inp_$copy inn_$copy op_$copy on_$copy cmc_$copy vbn_$copy vbp_$copy vbcn_$copy vbcp_$copy ota
xcmfb_$copy vdd 0 op_$copy on_$copy cmc_$copy vcm_$copy vbref_$copy vdd 0 0 vdd cmfb
ecmp_$copy cmp_$copy 0 op_$copy 0 0.5
ecmn_$copy cmo_$copy cmp_$copy on_$copy 0 0.5
ecmr_$copy cmx_$copy cmo_$copy vbref_$copy vcm_$copy 1
lcm_$copy cmx_$copy cmc_$copy 1g
vsp_$copy op_$copy fbn_$copy $offset
vsn_$copy fbp_$copy on_$copy $offset
lfp_$copy fbn_$copy inn_$copy 1g
lfn_$copy fbp_$copy inp_$copy 1g
cap_$copy inp_$copy ap_$copy 1
can_$copy inn_$copy an_$copy 1
vap_$copy ap_$copy 0 dc 0 ac 0.5
van_$copy an_$copy 0 dc 0 ac 0.5 180
clp_$copy op_$copy 0 1p
cln_$copy on_$copy 0 1p"
    }
    puts $channel "
.nodeset v(op_mid)=0.9 v(on_mid)=0.9 v(cmc_mid)=0.8
.nodeset v(op_swing)=1.25 v(on_swing)=0.55 v(cmc_swing)=0.8

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let gain_mid = db((v(op_mid) - v(on_mid)) / (v(inp_mid) - v(inn_mid)))
let gain_swing = db((v(op_swing) - v(on_swing)) / (v(inp_swing) - v(inn_swing)))
wrdata gain.txt gain_mid gain_swing
noise v(op_mid, on_mid) vap_mid lin 1 3meg 3meg
print inoise_spectrum
.endc
.end"
    close $channel
}

# Write the sampler run
# C1 samples a -3 dBFS tone through the coil's 1.5 kohm per side and gives its
# charge in phase 1 to an ideal integrator of 2 pF a side, whose output is
# read once a clock while it holds. The tone is the modulator's, 3 bins above
# fs/4 in 512 clocks, so 20 clocks after settling visit 20 phases of it. An
# ideal source as the virtual ground rang with the switches' edges at the
# simulator's step, so its current could not be summed. The integrators' outputs sit near 0 V,
# where the simulator's relative tolerance leaves about a fifth of the error
# that it leaves at vcm.
proc ::blocks::write_sampler {path header netlist clocks amplitude} {
    set channel [open $path w]
    puts $channel "Laoring sampler charge against its input"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel "
.param period=83.333333n

vdd vdd 0 {vdd}
vcm vcm 0 0.9
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clk 100
xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phases

vinp tone_p vcm sin(0 [expr {$amplitude / 2.0}] 3.0703125meg 0 0 0)
vinn vcm tone_n sin(0 [expr {$amplitude / 2.0}] 3.0703125meg 0 0 0)
rinp tone_p inp 1.5k
rinn tone_n inn 1.5k
xsampler vdd 0 inp inn sump sumn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 sampler

* ideal integrators
eampp outp 0 vcm sump 1e4
cfp sump outp 2p
eampn outn 0 vcm sumn 1e4
cfn sumn outn 2p

.options klu
.save v(outp) v(outn)
.tran {period/4} {$clocks*period} 0 1n

.control
run
linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(outp) v(outn)
.endc
.end"
    close $channel
}

# Read the sampler's third-order error
# Each clock's charge is the step of the integrators' outputs between two
# reads in phase 2. It is fitted first to the tone, then to the tone, its
# quadrature, its cube and the cube's quadrature part x^2 dx/dt, which a
# switch whose resistance moves with the signal leaves. h3 is the cube's
# weight over the tone's in 1/V^2.
proc ::blocks::sampler_h3 {path amplitude settle} {
    variable period
    set table [measure::read_table $path]
    set clocks [expr {int(floor([lindex [measure::column $table time] end] / $period - 0.75))}]
    if {$clocks - $settle < 16} {
        fail "$path holds [expr {$clocks - $settle}] clocks after settling, fewer than 16"
    }
    set reads [measure::strobe $table {v(outp) v(outn)} [expr {0.75 * $period}] $period [expr {$clocks + 1}]]
    set outputs [lmap pair $reads {expr {[lindex $pair 0] - [lindex $pair 1]}}]

    # Take each clock's charge in volts of 2 pF
    set charges {}
    set phases {}
    set omega [expr {2.0 * acos(-1.0) * 3.0703125e6}]
    for {set n $settle} {$n < $clocks} {incr n} {
        lappend charges [expr {[lindex $outputs $n+1] - [lindex $outputs $n]}]
        lappend phases [expr {$omega * ($n + 1) * $period}]
    }

    # Fit the tone, then its cube
    set rows [lmap phase $phases {list [expr {sin($phase)}] [expr {cos($phase)}] 1.0}]
    lassign [measure::least_squares $rows $charges] a b offset
    set norm [expr {hypot($a, $b)}]
    set inputs [lmap phase $phases {expr {$amplitude * ($a * sin($phase) + $b * cos($phase)) / $norm}}]
    set quadratures [lmap phase $phases {expr {$amplitude * ($a * cos($phase) - $b * sin($phase)) / $norm}}]
    set rows [lmap x $inputs y $quadratures {list $x $y [expr {$x * $x * $x}] [expr {$x * $x * $y}] 1.0}]
    set weights [measure::least_squares $rows $charges]
    lassign $weights k1 - k3
    set residual [measure::fit_squares $rows $weights $charges]

    # Give the cube's standard error
    # It is the residual's rms over the part of the cube that the other terms
    # cannot fit. The residual is not white, so this error is a lower bound.
    set others [lmap row $rows {lreplace $row 2 2}]
    set cubes [lmap row $rows {lindex $row 2}]
    set projection [measure::least_squares $others $cubes]
    set spread [measure::fit_squares $others $projection $cubes]
    set sigma [expr {sqrt($residual / ([llength $rows] - 5)) / sqrt($spread) / abs($k1)}]
    set h3 [expr {$k3 / $k1}]
    return [dict create \
        h3_fit $h3 \
        h3_sigma $sigma \
        c1_f [expr {abs($k1) * 2e-12}] \
        residual_v [expr {sqrt($residual / [llength $charges]) / abs($k1)}]]
}

# Count the MIM units of each capacitor in a schematic cell
# The resonator names each unit after its capacitor and side (xcf1p_3).
proc ::blocks::unit_counts {path circuit} {
    set counts {}
    dict for {name nodes} [mim_units $path $circuit] {
        if {[regexp {^x(c[a-z0-9]*?)[pn]_?[0-9]+$} $name -> capacitor]} {
            dict incr counts $capacitor
        }
    }
    return $counts
}

# Fit the model's T-structure to a ring
# Steps CT/Cf1 by the secant method until the model rings at the measured
# frequency, because M's wiring and every stray across the small capacitors
# add to CT and the core's own ring holds them all.
proc ::blocks::fit_ring {parameters frequency folder} {
    set ring [dict merge $parameters {mode 1 clocks 40 noise 0}]
    set guesses [list [dict get $parameters c_t] [expr {[dict get $parameters c_t] * 1.01}]]
    set errors {}
    foreach guess $guesses {
        lappend errors [expr {[dict get [model_ring [dict replace $ring c_t $guess] $folder] f_hz] - $frequency}]
    }
    for {set iteration 0} {$iteration < 8} {incr iteration} {
        lassign [lrange $guesses end-1 end] c0 c1
        lassign [lrange $errors end-1 end] e0 e1
        if {abs($e1) < 0.1 || $e1 == $e0} {
            break
        }
        set next [expr {$c1 - $e1 * ($c1 - $c0) / ($e1 - $e0)}]
        lappend guesses $next
        lappend errors [expr {[dict get [model_ring [dict replace $ring c_t $next] $folder] f_hz] - $frequency}]
    }
    if {abs([lindex $errors end]) > 1.0} {
        fail "the model's ring stayed [lindex $errors end] Hz from $frequency Hz"
    }
    set result [model_ring [dict replace $ring c_t [lindex $guesses end]] $folder]
    dict set result c_t [lindex $guesses end]
    return $result
}

# Ring the model once
proc ::blocks::model_ring {parameters folder} {
    set run [model::run $parameters $folder]
    return [measure::ring [lrange [dict get $run j] 3 26] 12e6 24]
}

# Derive the model's parameters from block runs
# Runs the whole circuit's ring in test mode, the sampler against a tone and
# the OTA's open-loop gain and noise, all at the caller's corner and seed.
proc ::blocks::parameters {header netlist vdd temperature folder} {
    variable root
    variable period
    variable boltzmann
    set parameters [model::defaults]

    # Count the capacitor units of the cells
    set counts [unit_counts [file join $root cells resonator.spice] resonator]
    foreach capacitor {cf1 c2 cf2 ca cb cc} {
        if {![dict exists $counts $capacitor] || [dict get $counts $capacitor] % 2} {
            fail "the resonator's $capacitor has no even count of units: $counts"
        }
        set $capacitor [expr {[dict get $counts $capacitor] / 2.0}]
    }
    set dac [mim_units $netlist dac]
    set sampler [mim_units $netlist sampler]
    set c1 [expr {[dict size $sampler] / 2.0}]
    set cd 8.0
    set ct [expr {$ca * $cc / ($ca + $cb + $cc)}]
    dict set parameters a_in [expr {$c1 / $cf1}]
    dict set parameters b_2 [expr {$c2 / $cf2}]
    dict set parameters c_t [expr {$ct / $cf1}]
    dict set parameters beta2 [expr {$cf2 / ($cf2 + $c2)}]

    # Ring the whole circuit
    set probes {}
    foreach name [concat [dict keys $dac] [dict keys $sampler]] {
        set cell [expr {[dict exists $dac $name] ? "xdac" : "xsampler"}]
        lappend probes "@c.xdut.$cell.$name.c1\[capacitance\]"
    }
    set deck [file join $folder loop.sp]
    write_loop $deck $header $netlist 10 $probes
    set text [simulate $deck]
    set table [measure::read_table [file join $folder settle.txt]]
    set times [measure::column $table time]
    set j [lmap p [measure::column $table v(xdut.o2p)] n [measure::column $table v(xdut.o2n)] {expr {$p - $n}}]
    set strobes {}
    for {set n 3} {$n < 13} {incr n} {
        lappend strobes [measure::interpolate $times $j [expr {($n + 0.25) * $period}]]
    }
    set ring [measure::ring $strobes 12e6 10]
    set first [settling $table v(xdut.ph1) v(xdut.o1p) v(xdut.o1n) $vdd]
    set second [settling $table v(xdut.ph2) v(xdut.o2p) v(xdut.o2n) $vdd]
    dict set parameters tau1_ns [dict get $first tau_ns]
    dict set parameters tau2_ns [dict get $second tau_ns]
    dict set parameters slew1_v_per_ns [dict get $first slope_v_per_ns]
    dict set parameters slew2_v_per_ns [dict get $second slope_v_per_ns]
    dict set parameters t1_ns [dict get $first width_ns]
    dict set parameters t2_ns [dict get $second width_ns]

    # Weigh the DAC units against C1
    # A unit that the cell lacks weighs 0.
    set sides {p {} n {}}
    foreach name [dict keys $sampler] {
        set value [printed $text "@c.xdut.xsampler.$name.c1\[capacitance\]"]
        dict lappend sides [string index [lindex [dict get $sampler $name] 0] end] $value
    }
    foreach side {p n} {
        set values [dict get $sides $side]
        if {[llength $values] == 0} {
            fail "the sampler has no C1 unit on side $side"
        }
        set unit($side) [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        for {set k 1} {$k <= 8} {incr k} {
            dict set parameters dac_$side$k 0.0
        }
    }
    dict for {name nodes} $dac {
        if {![regexp {^(top)([pn])$} [lindex $nodes 0] -> - side] || ![regexp {^bot[pn]([1-8])$} [lindex $nodes 1] -> k]} {
            fail "the DAC unit $name joins $nodes, which names no side and unit"
        }
        set value [printed $text "@c.xdut.xdac.$name.c1\[capacitance\]"]
        dict set parameters dac_$side$k [expr {$value / $unit($side)}]
    }

    # Load INT1 with Cc's bottom plates
    # In phase 1 each side's Cc bottom plate joins the other side's vg1, so
    # its strays to every net but its own top plate load INT1. The schematic
    # has none.
    set plates 0.0
    foreach plate {bcp bcn} top {mp mn} summing {vg1n vg1p} {
        set plates [expr {$plates + [stray $netlist resonator $plate [list $top $summing $plate]]}]
    }
    set plate_units [expr {$plates / ($unit(p) + $unit(n))}]
    dict set parameters beta1 [expr {$cf1 / ($cf1 + $c1 + $cd + $ct + $plate_units)}]

    # Read the sampler's third-order error
    set deck [file join $folder sampler.sp]
    set amplitude [dict get $parameters amplitude_v]
    write_sampler $deck $header $netlist 24 $amplitude
    simulate $deck
    # The fit does not resolve the cube: on one tt seed it read +0.0049,
    # -0.0045 and -0.0003 /V^2 at 0.4, 0.566 and 0.8 V, where a real cube
    # reads the same at every level. The model therefore takes h3 as zero and
    # the run prints the fit beside it.
    set sampling [sampler_h3 [file join $folder charge.txt] $amplitude 4]
    dict set parameters h3 0.0

    # Read the OTA's gain at swing and its input noise
    # The extracted core holds no ota subcircuit, so the schematic cell's
    # gain stands for both integrators.
    set deck [file join $folder gain.sp]
    write_gain $deck $header [list $netlist]
    set text [simulate $deck]
    set gain [measure::read_table [file join $folder gain.txt]]
    set gain_db [lindex [measure::column $gain gain_swing] 0]
    dict set parameters gain1 [expr {pow(10.0, $gain_db / 20.0)}]
    dict set parameters gain2 [expr {pow(10.0, $gain_db / 20.0)}]
    set density [printed $text inoise_spectrum]

    # Estimate the sampled noise
    # kT/C of C1 and of the DAC's units, each sampled and then transferred,
    # referred to the input; of C2 referred to I1; of the T-structure referred
    # to J. Each OTA's input noise from .noise, over a single pole's noise
    # bandwidth 1/(4 tau), reaches its output divided by beta.
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set unit_f [expr {($unit(p) + $unit(n)) / 2.0}]
    dict set parameters noise_in_v [expr {sqrt(8.0 * $kt / ($c1 * $unit_f))}]
    dict set parameters noise_c2_v [expr {sqrt(4.0 * $kt / ($c2 * $unit_f))}]
    dict set parameters noise_t_v [expr {sqrt(4.0 * $kt / ($ct * $unit_f))}]
    foreach k {1 2} {
        set tau [expr {[dict get $parameters tau${k}_ns] * 1e-9}]
        dict set parameters noise_ota${k}_v [expr {$density * sqrt(1.0 / (4.0 * $tau)) / [dict get $parameters beta$k]}]
    }

    # Fit CT to the ring
    set fitted [fit_ring $parameters [dict get $ring f_hz] $folder]
    dict set parameters c_t [dict get $fitted c_t]
    return [dict create parameters $parameters \
        ring_hz [dict get $ring f_hz] ring_decay [dict get $ring decay] \
        model_ring_hz [dict get $fitted f_hz] model_decay [dict get $fitted decay] \
        gain_db $gain_db density $density sampler $sampling plate_units $plate_units]
}

# Read a modulator record
# Takes the folder of a run of the modulator deck and returns its codes, the
# SNDR in 3.000 MHz +-150 kHz, the glitch count, o2's common modes at the
# strobes, and the loop's equations fitted to I1 and J of each clock. I1 is
# read mid phase 2 while INT1 holds and J mid phase 1 of the next clock while
# INT2 holds. The DAC value of a clock is 0.2 V a code of a code read some
# clocks before; the fit tries the lags and keeps the best, which must be the
# loop's own.
proc ::blocks::read_record {folder vdd settle record} {
    variable period
    set names {}
    for {set bit 1} {$bit <= 8} {incr bit} {
        lappend names "v(q$bit)"
    }

    # Strobe the latched codes in the middle of phase 2
    puts "reading [file join $folder levels.txt]"
    set table [measure::read_table [file join $folder levels.txt]]
    set levels [measure::strobe $table $names [expr {0.75 * $period}] $period [expr {$settle + $record}]]
    set all [measure::codes_from_levels $levels [expr {$vdd / 2.0}]]
    set codes [lrange $all $settle end]
    set result [measure::sndr $codes 12e6 3e6 150e3]

    # Count code changes in phase 2
    puts "reading [file join $folder glitches.txt]"
    set table [measure::read_table [file join $folder glitches.txt]]
    set glitches [measure::glitches $table $names v(xdut.ph2) [expr {$vdd / 2.0}]]

    # Read o2's common mode at the strobes
    set strobes [lrange [measure::at_rising $table {v(xdut.o2p) v(xdut.o2n)} v(xdut.ph1) [expr {$vdd / 2.0}]] $settle end]
    if {[llength $strobes] < $record} {
        fail "glitches.txt holds [llength $strobes] strobes after the first $settle, not $record"
    }
    set modes [lmap pair $strobes {expr {500.0 * ([lindex $pair 0] + [lindex $pair 1])}}]

    # Read the states of each clock
    set times [measure::column $table time]
    set o1 [lmap p [measure::column $table v(xdut.o1p)] n [measure::column $table v(xdut.o1n)] {expr {$p - $n}}]
    set o2 [lmap p [measure::column $table v(xdut.o2p)] n [measure::column $table v(xdut.o2n)] {expr {$p - $n}}]
    set omega [expr {2.0 * acos(-1.0) * 3.0703125e6 * $period}]
    set i1 {}
    set j {}
    set phases {}
    for {set n $settle} {$n < $settle + $record - 1} {incr n} {
        lappend i1 [measure::interpolate $times $o1 [expr {($n + 0.75) * $period}]]
        lappend j [measure::interpolate $times $o2 [expr {($n + 1.25) * $period}]]
        lappend phases [expr {$omega * $n}]
    }

    # Fit the loop at each DAC lag
    set best {}
    foreach lag {0 1 2 3} {
        set dac {}
        for {set n $settle} {$n < $settle + $record - 1} {incr n} {
            lappend dac [expr {0.2 * [lindex $all [expr {$n - $lag}]]}]
        }
        if {[catch {measure::fit_loop $i1 $j $dac $phases 12e6} fit]} {
            continue
        }
        dict set fit lag $lag
        if {$best eq "" || [dict get $fit residual_v] < [dict get $best residual_v]} {
            set best $fit
        }
    }
    if {$best eq ""} {
        fail "the loop's equations fit the record at no DAC lag"
    }

    # Read the thresholds that the record's own decisions show
    # J at each strobe (phase 1 rising) is paired with the code that the
    # latches show 0.75 clocks later.
    set decided [lmap pair [measure::at_rising $table {v(xdut.o2p) v(xdut.o2n)} v(xdut.ph1) [expr {$vdd / 2.0}]] {expr {[lindex $pair 0] - [lindex $pair 1]}}]
    set first [expr {[llength $decided] - [llength $all]}]
    set pairs {}
    for {set n $settle} {$n < [llength $all]} {incr n} {
        set index [expr {$n + $first - 1}]
        if {$index >= 0 && $index < [llength $decided]} {
            lappend pairs [list [lindex $decided $index] [lindex $all $n]]
        }
    }
    return [dict create codes $codes sndr $result glitches $glitches modes $modes fit $best \
        thresholds [measure::thresholds $pairs]]
}
