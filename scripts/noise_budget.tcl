# Noise budget of the loop model

lappend auto_path [file dirname [info script]]
package require laoring_measure
package require laoring_blocks
package require laoring_model

# Read the arguments
# The parameter file is the one that a model bench run wrote (record/model.params).
# A quantizer run's log adds its measured thresholds, and a MIM scale widens
# the DAC's unit errors about their mean by that factor.
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/noise_budget.tcl PARAMS FOLDER ?QUANTIZER_LOG? ?MIM_SCALE?"
    exit 2
}
lassign $argv params folder quantizer_log mim_scale
file mkdir $folder

# Read the model's parameters
set parameters {}
set channel [open $params r]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {[llength $line] != 2} {
        error "budget: $params has an unparsed line: '$line'"
    }
    dict set parameters {*}$line
}
close $channel
foreach name [dict keys [model::defaults]] {
    if {![dict exists $parameters $name]} {
        error "budget: $params gives no $name"
    }
}

# Read the measured thresholds
# Each threshold is the mean of its rising and falling reads at the lower
# and upper o2 common modes.
set thresholds {}
if {$quantizer_log ne ""} {
    set channel [open $quantizer_log r]
    set text [read $channel]
    close $channel
    foreach k {1 2 3 4 5 6 7 8} {
        set reads {}
        foreach mode {low high} {
            foreach edge {rising falling} {
                if {![regexp -line "^thr_${k}_${mode}_${edge}_mv = (\\S+)" $text -> value]} {
                    error "budget: $quantizer_log prints no thr_${k}_${mode}_${edge}_mv"
                }
                lappend reads $value
            }
        }
        dict set thresholds thr$k [expr {[measure::mean $reads] / 1000.0}]
    }
}

# Measure the model's in-band noise
# The loop's quantization noise moves by about half a dB with any small
# change of the record, so each figure is the power mean of four tone phases
# a quadrant apart.
proc record {parameters folder} {
    set powers {}
    foreach phase {0 22.5 45 67.5} {
        set run [model::run [dict replace $parameters phase_deg $phase] $folder]
        set result [measure::sndr [dict get $run codes] 12e6 3e6 25e3]
        lappend powers [dict get $result noise_dbfs]
    }
    return [measure::mean_db $powers]
}

# Build the reference loop
# Noise off, ideal DAC and thresholds, and CT set so that the loop rings at
# 3.000 MHz, which leaves quantization with the OTAs' gain and settling.
set base [dict replace $parameters noise 0 mode 0]
foreach k {1 2 3 4 5 6 7 8} threshold {-0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7} {
    dict set base dac_p$k 1.0
    dict set base dac_n$k 1.0
    dict set base thr$k $threshold
}
set centred [blocks::fit_ring $base 3e6 [file join $folder ring]]
dict set base c_t [dict get $centred c_t]
set reference [record $base [file join $folder base]]

# Add each term alone
# A term far below quantization noise is scaled up until it shows, and its
# power is scaled back: noise by its rms, the DAC's unit errors and the
# thresholds' errors about their ideal values, each by the same factor.
proc scaled {values ideal factor} {
    set result {}
    dict for {name value} $values {
        dict set result $name [expr {[dict get $ideal $name] + $factor * ($value - [dict get $ideal $name])}]
    }
    return $result
}
set noise_off [dict filter $base key noise_*_v]
dict for {name value} $noise_off {
    dict set noise_off $name 0.0
}
set kt [dict filter $parameters key noise_in_v noise_c2_v noise_t_v]
set ota [dict filter $parameters key noise_ota1_v noise_ota2_v]
set terms [list \
    "kT/C at C1, Cd, C2 and the T-structure" [dict merge $noise_off {noise 1} [scaled $kt [dict filter $noise_off key noise_in_v noise_c2_v noise_t_v] 10.0]] 10.0 \
    "OTA noise of both integrators" [dict merge $noise_off {noise 1} [scaled $ota [dict filter $noise_off key noise_ota1_v noise_ota2_v] 10.0]] 10.0 \
    "DAC unit mismatch" [scaled [dict filter $parameters key dac_*] [dict filter $base key dac_*] 10.0] 10.0 \
    "ring offset of the core" [dict create c_t [dict get $parameters c_t]] 1.0]
if {[dict size $thresholds] > 0} {
    lappend terms "thresholds of the quantizer run" [scaled $thresholds [dict filter $base key thr*] 3.0] 3.0
}
puts [format "%-42s %8s %s" "term" "dBFS" "scale"]
puts [format "%-42s %8.2f" "quantization (ideal DAC, centred ring)" $reference]
set index 0
foreach {name change factor} $terms {
    set total [record [dict merge $base $change] [file join $folder term$index]]
    set added [expr {(pow(10.0, $total / 10.0) - pow(10.0, $reference / 10.0)) / ($factor * $factor)}]
    if {$added > 0.0} {
        puts [format "%-42s %8.2f x%g" $name [expr {10.0 * log10($added)}] $factor]
    } else {
        puts [format "%-42s %8s x%g (%.2f dBFS in all)" $name "none" $factor $total]
    }
    incr index
}
set whole [record $parameters [file join $folder whole]]
puts [format "%-42s %8.2f" "all terms, as the model bench runs" $whole]
if {[dict size $thresholds] > 0} {
    set measured [record [dict merge $parameters $thresholds] [file join $folder measured]]
    puts [format "%-42s %8.2f (SNDR %.2f dB)" "all terms, thresholds of the quantizer run" $measured [expr {-3.0 - $measured}]]
}

# Widen the MIM mismatch
if {$mim_scale ne ""} {
    set widened $parameters
    set units [dict values [dict filter $parameters key dac_*]]
    set mean [measure::mean $units]
    dict for {name value} [dict filter $parameters key dac_*] {
        dict set widened $name [expr {$mean + $mim_scale * ($value - $mean)}]
    }
    set total [record $widened [file join $folder mim]]
    puts [format "%-42s %8.2f" "all terms, DAC unit errors x $mim_scale" $total]
}

# Spread one transistor-length record over tone phases
# The modulator bench's record is 512 clocks after 32 of settling, with the
# tone at bin 131, and its SNDR in 3.000 MHz +-150 kHz moves with the phase.
set short [dict replace $parameters noise 0 clocks 544 tone_hz 3.0703125e6]
set figures {}
for {set k 0} {$k < 64} {incr k} {
    set run [model::run [dict replace $short phase_deg [expr {360.0 * $k / 64}]] [file join $folder short]]
    set result [measure::sndr [lrange [dict get $run codes] 32 end] 12e6 3e6 150e3]
    lappend figures [dict get $result sndr_db]
}
puts [format "one 512-clock record, SNDR in +-150 kHz over 64 tone phases: mean %.2f dB, sigma %.2f dB, %.2f to %.2f dB" \
    [measure::mean $figures] [measure::sigma_db $figures] [tcl::mathfunc::min {*}$figures] [tcl::mathfunc::max {*}$figures]]
