# Quantizer code changes in phase 2

lappend auto_path [file dirname [info script]]
package require laoring_measure

measure::report_glitches $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)
