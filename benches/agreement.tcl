# Model against the transistors

lappend auto_path [file join [file dirname [info script]] .. scripts]
package require laoring_measure
package require laoring_blocks
package require laoring_model

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set seed [expr {$env(SIGNOFF_SEED) eq "" ? 1 : $env(SIGNOFF_SEED)}]
set settle 32
set record 512
set models 64

# Stop with a message
proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

# Set the tone's phase from the seed
# Records 180 degrees apart carry the same noise, because the loop is odd, so
# the four samples step the phase by 22.5 degrees over one quadrant.
set phase [expr {22.5 * (($seed - 1) % 4)}]
puts "sample $seed takes the tone at $phase degrees"

# Write the transistor record from the modulator bench's deck
set channel [open [file join $root benches modulator.sp] r]
set deck [read $channel]
close $channel
set replaced [regsub -line {^\.include "\.\./cells/resonator\.spice"$} $deck ".include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"" deck]
incr replaced [regsub -all -line {^\.include "\.\./cells/} $deck ".include \"[file join $root cells]/" deck]
incr replaced [regsub -line {^\.include "board\.inc"$} $deck ".include \"[file join $root benches board.inc]\"" deck]
incr replaced [regsub -line {^\.param tone_phase=0$} $deck ".param tone_phase=$phase" deck]
if {$replaced != 5} {
    fail "the modulator deck changed shape: $replaced of 5 lines found to replace"
}
set path [file join $folder record.sp]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel
cd $folder
if {[catch {blocks::simulate $path} message]} {
    fail $message
}

# Measure the record
if {[catch {blocks::read_record $folder $vdd $settle $record} run]} {
    fail $run
}
set result [dict get $run sndr]
if {[catch {measure::check_tone $result 12e6 $record 131 -3.0 0.5} message]} {
    fail $message
}
set fit [dict get $run fit]
puts "code_glitches = [dict get $run glitches count]"
puts [format "record_sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "record_noise_dbfs = %.3f" [dict get $result noise_dbfs]]
puts [format "loop_residual_mv = %.2f" [expr {1000.0 * [dict get $fit residual_v]}]]
puts [format "loop_ring_mhz = %.6f" [expr {[dict get $fit f_hz] / 1e6}]]
puts "loop_dac_lag = [dict get $fit lag]"

# Print the thresholds that the record's decisions show
# A threshold with no strobe on one side of it prints nothing.
foreach value [dict get $run thresholds] k {1 2 3 4 5 6 7 8} {
    if {$value ne ""} {
        puts [format "decided_thr_%d_mv = %.1f" $k [expr {1000.0 * $value}]]
    }
}

# Derive the model at this corner and seed
# The loop run instantiates the circuit as the record does, so its ring and
# the DAC units carry the record's own mismatch draws. The sampler and OTA
# fixtures draw their own.
if {[catch {blocks::parameters $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd $env(SIGNOFF_TEMP) $folder} blocks]} {
    fail $blocks
}
set parameters [dict get $blocks parameters]
puts [format "core_ring_mhz = %.6f" [expr {[dict get $blocks ring_hz] / 1e6}]]
puts [format "model_ring_mhz = %.6f" [expr {[dict get $blocks model_ring_hz] / 1e6}]]

# Run the model over the quadrant with noise off
# Its amplitude gives the record's signal level, which the coil shifts by a
# little.
dict set parameters noise 0
dict set parameters clocks [expr {$settle + $record}]
dict set parameters tone_hz 3.0703125e6
dict set parameters amplitude_v [expr {0.8 * pow(10.0, [dict get $result signal_dbfs] / 20.0)}]
set noises {}
for {set k 0} {$k < $models} {incr k} {
    dict set parameters phase_deg [expr {90.0 * $k / $models}]
    if {[catch {model::run $parameters [file join $folder model]} model]} {
        fail $model
    }
    set codes [lrange [dict get $model codes] $settle end]
    if {[catch {measure::sndr $codes 12e6 3e6 150e3} figures]} {
        fail "model record $k: $figures"
    }
    lappend noises [dict get $figures noise_dbfs]
}

# Compare in dB on both sides
# signoff takes the mean of the four samples' differences in dB, so the
# model's records are averaged in dB too.
set mean [measure::mean $noises]
puts [format "model_noise_dbfs = %.3f" $mean]
puts [format "model_sigma_db = %.3f" [measure::sigma_db $noises]]
puts [format "qnoise_delta_db = %.3f" [expr {[dict get $result noise_dbfs] - $mean}]]
puts [format "ring_delta_pct = %.4f" [expr {100.0 * ([dict get $blocks model_ring_hz] - [dict get $fit f_hz]) / [dict get $fit f_hz]}]]
