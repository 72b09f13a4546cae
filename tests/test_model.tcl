# Loop model tests

lappend auto_path [file join [file dirname [info script]] .. scripts]
package require laoring_measure
package require laoring_model

set here [file dirname [info script]]
set work [file join [pwd] build tests model]
set pi [expr {acos(-1.0)}]
set fs 12e6
source [file join [file dirname [info script]] harness.tcl]

# Run the model and print its time
proc timed_run {name parameters} {
    global work
    set start [clock milliseconds]
    set result [model::run $parameters [file join $work $name]]
    puts [format "time    %s: %d clocks in %.2f s" $name [dict get $parameters clocks] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $result
}

# Ring-mode parameters
proc ring_parameters {clocks} {
    set parameters [model::defaults]
    dict set parameters mode 1
    dict set parameters clocks $clocks
    return $parameters
}

set ideal [model::defaults]
puts "Loop model: [dict size $ideal] parameters"

# Ideal loop at -3 dBFS
# The architecture's 74.0 and 50.7 dB assume white quantization error. This
# record reads about 2 dB above them, so the window is 3 dB either side.
set count [dict get $ideal clocks]
set record {}
set codes {}

check ideal_run {
    set record [timed_run ideal $ideal]
    set codes [dict get $record codes]
    return ""
}

check ideal_sqnr_25khz {
    set start [clock milliseconds]
    set result [measure::sndr $codes $fs 3e6 25e3]
    puts [format "time    sndr of %d points: %.2f s" $count [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts [format "        sndr_db %.2f in +-25 kHz" [dict get $result sndr_db]]
    measure::check_tone $result $fs $count [expr {$count / 4 + 27}] -3.0 0.05
    near [dict get $result sndr_db] 74.0 3.0 "sndr_db in +-25 kHz"
}

check ideal_sqnr_150khz {
    set result [measure::sndr $codes $fs 3e6 150e3]
    puts [format "        sndr_db %.2f in +-150 kHz" [dict get $result sndr_db]]
    near [dict get $result sndr_db] 50.7 3.0 "sndr_db in +-150 kHz"
}

# The ideal loop obeys J = x + e[n-2]
# Quantization error e is 0.2 V a code less J. A DAC of the wrong delay or
# sign breaks this at once.
check ideal_loop_equation {
    set amplitude [dict get $ideal amplitude_v]
    set step [expr {2.0 * $pi * [dict get $ideal tone_hz] / $fs}]
    set j [dict get $record j]
    set worst 0.0
    for {set n 2} {$n < $count} {incr n} {
        set x [expr {$amplitude * sin($step * $n)}]
        set m [expr {$n - 2}]
        set error [expr {0.2 * [lindex $codes $m] - [lindex $j $m]}]
        set worst [expr {max($worst, abs([lindex $j $n] - $x - $error))}]
    }
    near $worst 0.0 1e-6 "worst residual of J = x + e\[n-2\]"
}

# A DAC of the wrong sign overloads
# Its poles lie at |z| = sqrt 2, so J leaves the quantizer's range and the
# codes stick at full scale.
check wrong_dac_sign {
    set parameters $ideal
    dict set parameters clocks 545
    foreach k {1 2 3 4 5 6 7 8} {
        dict set parameters dac_p$k -1.0
        dict set parameters dac_n$k -1.0
    }
    set result [timed_run wrong_sign $parameters]
    set peak 0.0
    foreach value [dict get $result j] {
        set peak [expr {max($peak, abs($value))}]
    }
    set full 0
    foreach code [dict get $result codes] {
        incr full [expr {abs($code) == 4}]
    }
    puts [format "        wrong sign: peak |J| %.3g V, %d of 545 codes at full scale" $peak $full]
    if {$peak < 10.0 || $full < 400} {
        return "peak |J| $peak V and $full codes at full scale, which is no overload"
    }
    return ""
}

# The 545-clock record of the ideal loop
check record_545 {
    set parameters $ideal
    dict set parameters clocks 545
    set result [timed_run record_545 $parameters]
    if {[llength [dict get $result codes]] != 545} {
        return "[llength [dict get $result codes]] codes"
    }
    return ""
}

# Ideal ring
# The kick of 3 LSB rings at exactly fs/4 with a 0.6 V peak on J.
check ring_ideal {
    set result [timed_run ring_ideal [ring_parameters 64]]
    set ring [measure::ring [dict get $result j] $fs]
    puts [format "        ideal ring: %.3f Hz, decay %.12f" [dict get $ring f_hz] [dict get $ring decay]]
    set fault [near [dict get $ring f_hz] 3e6 1.0 f_hz]
    if {$fault eq ""} {
        set fault [near [dict get $ring decay] 1.0 1e-9 decay]
    }
    if {$fault eq ""} {
        set fault [near [lindex [dict get $result j] 0] 0.6 1e-9 "J after the kick"]
    }
    set fault
}

# A gain of 60 dB damps the ring
# With p = (1 + 1/A) / (1 + 1/(A beta)) and g = 1 / (1 + 1/(A beta)) the
# ring's poles have r^2 = p1 p2 and 2 r cos(theta) = p1 + p2 - g1 g2 b_2 c_t.
check ring_gain_60db {
    set parameters [ring_parameters 64]
    dict set parameters gain1 1000.0
    dict set parameters gain2 1000.0
    set result [timed_run ring_60db $parameters]
    set ring [measure::ring [dict get $result j] $fs]
    set beta [expr {1.0 / 3.0}]
    set pole [expr {(1.0 + 1e-3) / (1.0 + 1e-3 / $beta)}]
    set gain [expr {1.0 / (1.0 + 1e-3 / $beta)}]
    set radius $pole
    set theta [expr {acos((2.0 * $pole - 2.0 * $gain * $gain) / (2.0 * $radius))}]
    set frequency [expr {$theta * $fs / (2.0 * $pi)}]
    puts [format "        60 dB ring: %.1f Hz, decay %.6f" [dict get $ring f_hz] [dict get $ring decay]]
    set fault [near [dict get $ring decay] $radius 1e-6 decay]
    if {$fault eq "" && [dict get $ring decay] > 0.999} {
        set fault "decay [dict get $ring decay] a clock is too slow"
    }
    if {$fault eq ""} {
        set fault [near [dict get $ring f_hz] $frequency 1.0 f_hz]
    }
    set fault
}

# Settling of the first step
# The kick moves I1 from 0 to 0.3 V in 36 ns. With tau 4.5 ns it keeps
# 0.3 e^-8, with 0.01 V/ns it slews 25.5 ns and keeps 0.045 e^(-10.5/4.5),
# and with 0.005 V/ns it slews the whole phase and keeps 0.12 V.
check settling_first_step {
    foreach slew {1e300 0.01 0.005} want [list \
            [expr {0.3 - 0.3 * exp(-8.0)}] \
            [expr {0.3 - 0.045 * exp(-10.5 / 4.5)}] \
            0.18] {
        set parameters [ring_parameters 4]
        dict set parameters tau1_ns 4.5
        dict set parameters slew1_v_per_ns $slew
        set result [model::run $parameters [file join $work settling]]
        set fault [near [lindex [dict get $result i1] 0] $want 1e-8 "I1 with a slew of $slew V/ns"]
        if {$fault ne ""} {
            return $fault
        }
    }
    return ""
}

# Noise is seeded
check noise_seeded {
    set parameters $ideal
    dict set parameters clocks 545
    dict set parameters noise 1
    dict set parameters noise_in_v 1e-3
    dict set parameters noise_ota2_v 1e-3
    set first [model::run $parameters [file join $work noise_first]]
    set again [model::run $parameters [file join $work noise_again]]
    dict set parameters seed 2
    set other [model::run $parameters [file join $work noise_other]]
    dict set parameters noise 0
    set quiet [model::run $parameters [file join $work noise_off]]
    if {[dict get $first j] ne [dict get $again j]} {
        return "the same seed gave two records"
    }
    if {[dict get $first j] eq [dict get $other j]} {
        return "seeds 1 and 2 gave the same record"
    }
    if {[dict get $first j] eq [dict get $quiet j]} {
        return "noise 1 gave the quiet record"
    }
    return ""
}

# Bad parameter files fail
check unknown_parameter {
    set parameters $ideal
    dict set parameters clocks 16
    dict set parameters gain3 1000.0
    must_fail {model::run $parameters [file join $work unknown]} {unknown parameter gain3}
}

check missing_parameter {
    set parameters $ideal
    dict set parameters clocks 16
    dict unset parameters thr4
    must_fail {model::run $parameters [file join $work missing]} {missing thr4}
}

check garbled_parameter {
    set parameters $ideal
    dict set parameters clocks 16
    dict set parameters h3 0.1x
    must_fail {model::run $parameters [file join $work garbled]} {unparsed line}
}

check kick_range {
    set parameters [ring_parameters 16]
    dict set parameters kick_lsb 5
    must_fail {model::run $parameters [file join $work kick]} {kick_lsb}
}

if {[llength $missed] > 0} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
