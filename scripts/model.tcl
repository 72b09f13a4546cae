# Laoring loop model runner

package provide laoring_model 1.0

namespace eval ::model {
    variable vvp [file normalize [file join [file dirname [info script]] .. build model laoring_model.vvp]]
}

# Parameters of the ideal loop
# The record is 2^16 clocks of a -3 dBFS tone 27 bins above fs/4. The betas
# follow from the capacitor counts without parasitics, and a gain of 1e300
# makes the finite-gain terms exactly 1 in double precision.
proc ::model::defaults {} {
    set amplitude [expr {0.8 * pow(10.0, -3.0 / 20.0)}]
    set tone [expr {(16384 + 27) * 12e6 / 65536}]
    set parameters [dict create \
        mode 0 clocks 65536 fs_hz 12e6 amplitude_v $amplitude tone_hz $tone phase_deg 0 \
        seed 1 noise 0 kick_lsb 3 \
        a_in 0.5 c_t 1.0 b_2 2.0 \
        gain1 1e300 gain2 1e300 beta1 [expr {1.0 / 3.0}] beta2 [expr {1.0 / 3.0}] \
        tau1_ns 0 tau2_ns 0 slew1_v_per_ns 1e300 slew2_v_per_ns 1e300 t1_ns 36 t2_ns 36 \
        h3 0]
    foreach k {1 2 3 4 5 6 7 8} threshold {-0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7} {
        dict set parameters dac_p$k 1.0
        dict set parameters dac_n$k 1.0
        dict set parameters thr$k $threshold
    }
    foreach name {noise_in_v noise_c2_v noise_t_v noise_ota1_v noise_ota2_v} {
        dict set parameters $name 0.0
    }
    return $parameters
}

# Run the model and read its codes and states
proc ::model::run {parameters folder} {
    variable vvp
    if {![file readable $vvp]} {
        error "model: no $vvp, run make model"
    }
    file mkdir $folder
    set params [file join $folder model.params]
    set out [file join $folder model.out]
    file delete $out

    # Write the parameter file
    set channel [open $params w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel

    # Run the harness
    # exec fails on a non-zero exit or on anything written to stderr.
    if {[catch {exec vvp -n $vvp +params=$params +out=$out} output]} {
        error "model: the run in $folder failed: $output"
    }

    # Read one line a clock
    if {![file readable $out]} {
        error "model: no output $out"
    }
    set channel [open $out r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set clocks [dict get $parameters clocks]
    if {[llength $lines] != $clocks} {
        error "model: $out holds [llength $lines] lines, not $clocks"
    }
    set codes {}
    set j {}
    set i1 {}
    set expected 0
    foreach line $lines {
        if {[scan $line "%d %d %g %g%s" n code resonator integrator rest] != 4 || $n != $expected} {
            error "model: $out has an unparsed line: '$line'"
        }
        lappend codes $code
        lappend j $resonator
        lappend i1 $integrator
        incr expected
    }
    return [dict create codes $codes j $j i1 $i1]
}
