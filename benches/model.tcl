# Loop model from block runs

lappend auto_path [file join [file dirname [info script]] .. scripts]
package require laoring_measure
package require laoring_blocks
package require laoring_model

set folder $env(SIGNOFF_DIR)
set seed [expr {$env(SIGNOFF_SEED) eq "" ? 0 : $env(SIGNOFF_SEED)}]
cd $folder

# Derive the parameters at this corner and seed
set started [clock milliseconds]
if {[catch {blocks::parameters $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) $folder} blocks]} {
    puts stderr "model: $blocks"
    exit 1
}
set block_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set parameters [dict get $blocks parameters]
dict for {name value} $parameters {
    puts "parameter $name = $value"
}
puts [format "core_ring_mhz = %.6f" [expr {[dict get $blocks ring_hz] / 1e6}]]
puts [format "core_decay_per_clock = %.6f" [dict get $blocks ring_decay]]
puts [format "model_ring_mhz = %.6f" [expr {[dict get $blocks model_ring_hz] / 1e6}]]
puts [format "model_decay_per_clock = %.6f" [dict get $blocks model_decay]]
puts [format "ota_gain_db = %.2f" [dict get $blocks gain_db]]
puts [format "tau_int1_ns = %.3f" [dict get $parameters tau1_ns]]
puts [format "tau_int2_ns = %.3f" [dict get $parameters tau2_ns]]
puts [format "cc_plate_units = %.3f" [dict get $blocks plate_units]]
puts [format "sampler_h3 = %.5f" [dict get $parameters h3]]
puts [format "sampler_h3_fit = %.5f" [dict get $blocks sampler h3_fit]]
puts [format "sampler_h3_sigma = %.5f" [dict get $blocks sampler h3_sigma]]

# Run 2^16 clocks with noise on
# The noise seed follows the mismatch seed, so every sample draws its own.
set clocks 65536
dict set parameters noise 1
dict set parameters seed [expr {$seed + 1}]
set started [clock milliseconds]
if {[catch {model::run $parameters [file join $folder record]} run]} {
    puts stderr "model: $run"
    exit 1
}
set codes [dict get $run codes]
set result [measure::sndr $codes 12e6 3e6 25e3]

# Check the tone's bin
# The tone's level in codes follows the DAC's gain, which SNDR judges, so
# only a level 3 dB off the applied -3 dBFS fails here.
measure::check_tone $result 12e6 $clocks [expr {$clocks / 4 + 27}] -3.0 3.0
set sfdr [dict get [measure::sfdr $codes 12e6 3e6 25e3] sfdr_dbc]
set model_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Print the figures
puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
puts [format "noise_dbfs = %.3f" [dict get $result noise_dbfs]]
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "sfdr_dbc = %.3f" $sfdr]
puts [format "block_s = %.1f" $block_seconds]
puts [format "model_s = %.1f" $model_seconds]
