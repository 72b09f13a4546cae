# Measurement package tests

lappend auto_path [file join [file dirname [info script]] .. scripts]
package require laoring_measure

set here [file dirname [info script]]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]
set fs 12e6
source [file join [file dirname [info script]] harness.tcl]

# Make a record of tones
# Each tone is {amplitude bin phase}.
proc tones {count tone_list} {
    global pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set sum 0.0
        foreach tone $tone_list {
            lassign $tone amplitude bin phase
            set sum [expr {$sum + $amplitude * cos(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend values $sum
    }
    return $values
}

# Write a list of lines to a scratch file
proc scratch {name lines} {
    set path [file join [pwd] build tests $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

puts "Measurement package: [llength [info procs ::measure::*]] procedures"

# FFT of a cosine
check fft_cosine {
    lassign [measure::fft [tones 64 {{1.0 5 0.0}}]] re im
    set fault [near [lindex $re 5] 32.0 1e-9 "bin 5"]
    if {$fault eq ""} {
        set fault [near [lindex $re 6] 0.0 1e-9 "bin 6"]
    }
    set fault
}

# A power of two is required
check fft_length {
    must_fail {measure::fft [lrepeat 500 0.0]} {not a power of two}
}

# Known SNDR from two in-band noise tones
# A -3 dBFS tone 3 bins above fs/4, and two tones of amplitude b at bins 123 and 127,
# give SNDR = 10 log10(a^2 / (2 b^2)) = 50 dB exactly.
set amplitude [expr {4.0 / sqrt(2.0)}]
set noise_tone [expr {$amplitude / sqrt(2.0) * pow(10.0, -50.0 / 20.0)}]
set record [tones 512 [list [list $amplitude 131 0.3] [list $noise_tone 123 1.1] [list $noise_tone 127 2.0]]]
check sndr_known {
    set result [measure::sndr $record $fs 3e6 150e3]
    near [dict get $result sndr_db] 50.0 0.01 sndr_db
}

# Signal level of a -3 dBFS tone
check sndr_signal_level {
    set result [measure::sndr $record $fs 3e6 150e3]
    near [dict get $result signal_dbfs] [expr {20.0 * log10(1.0 / sqrt(2.0))}] 0.01 signal_dbfs
}

# Twice the noise power reads 3 dB less
check sndr_double_noise {
    set louder [expr {$noise_tone * sqrt(2.0)}]
    set doubled [tones 512 [list [list $amplitude 131 0.3] [list $louder 123 1.1] [list $louder 127 2.0]]]
    set result [measure::sndr $doubled $fs 3e6 150e3]
    near [dict get $result sndr_db] [expr {50.0 - 10.0 * log10(2.0)}] 0.01 sndr_db
}

# Noise outside the band is left out
check sndr_out_of_band {
    set wide [tones 512 [list [list $amplitude 131 0.3] [list $noise_tone 123 1.1] [list $noise_tone 127 2.0] [list 1.0 100 0.0]]]
    set result [measure::sndr $wide $fs 3e6 150e3]
    near [dict get $result sndr_db] 50.0 0.01 sndr_db
}

# A tone above fs/4 is found above it
check sndr_tone_sign {
    set above [measure::sndr $record $fs 3e6 150e3]
    set mirrored [tones 512 [list [list $amplitude 125 0.3] [list $noise_tone 130 1.1] [list $noise_tone 132 2.0]]]
    set below [measure::sndr $mirrored $fs 3e6 150e3]
    set fault [near [dict get $above tone_hz] 3.0703125e6 1.0 "tone above"]
    if {$fault eq ""} {
        set fault [near [dict get $below tone_hz] 2.9296875e6 1.0 "tone below"]
    }
    set fault
}

# A tone at the band's edge is refused
check sndr_edge_tone {
    must_fail {measure::sndr [tones 512 {{2.0 122 0.0}}] $fs 3e6 150e3} {band's edge}
}

# Band edges at bins 122 and 134
# A Hann window puts 1/16 of a tone's power in each neighbour bin and 1/4 in its own,
# so a tone at bin 121 or 135 adds one sixth of an in-band tone's noise, and a tone at
# bin 120 or 136 adds none. With one noise tone inside at 127 the record reads
# 53.01 dB, and each edge tone lowers that by 10 log10(7/6).
set one_tone [expr {50.0 + 10.0 * log10(2.0)}]
proc edge_record {extra} {
    global amplitude noise_tone
    set tone_list [list [list $amplitude 131 0.3] [list $noise_tone 127 2.0]]
    foreach bin $extra {
        lappend tone_list [list $noise_tone $bin 0.9]
    }
    return [tones 512 $tone_list]
}

check sndr_band_inside {
    set result [measure::sndr [edge_record {}] $fs 3e6 150e3]
    near [dict get $result sndr_db] $one_tone 0.01 sndr_db
}

check sndr_band_low_edge {
    set result [measure::sndr [edge_record {121}] $fs 3e6 150e3]
    near [dict get $result sndr_db] [expr {$one_tone - 10.0 * log10(7.0 / 6.0)}] 0.01 sndr_db
}

check sndr_band_high_edge {
    set result [measure::sndr [edge_record {135}] $fs 3e6 150e3]
    near [dict get $result sndr_db] [expr {$one_tone - 10.0 * log10(7.0 / 6.0)}] 0.01 sndr_db
}

check sndr_band_outside {
    set result [measure::sndr [edge_record {120 136}] $fs 3e6 150e3]
    near [dict get $result sndr_db] $one_tone 0.01 sndr_db
}

# A band one bin too wide or too narrow reads differently
check sndr_band_width {
    set record [edge_record {121 135}]
    set right [dict get [measure::sndr $record $fs 3e6 150e3] sndr_db]
    set wide [dict get [measure::sndr $record $fs 3e6 [expr {150e3 + 23437.5}]] sndr_db]
    set narrow [dict get [measure::sndr $record $fs 3e6 [expr {150e3 - 23437.5}]] sndr_db]
    set fault [near $right [expr {$one_tone - 10.0 * log10(8.0 / 6.0)}] 0.01 "sndr_db"]
    if {$fault eq "" && abs($wide - $right) < 1.0} {
        set fault "a band one bin wider reads $wide dB against $right dB"
    }
    if {$fault eq "" && abs($narrow - $right) < 1.0} {
        set fault "a band one bin narrower reads $narrow dB against $right dB"
    }
    set fault
}

# The applied tone is accepted
check tone_accepted {
    set result [measure::sndr $record $fs 3e6 150e3]
    measure::check_tone $result $fs 512 131 -3.0 0.5
}

# A tone in another bin is refused
check tone_wrong_bin {
    set result [measure::sndr [tones 512 [list [list $amplitude 129 0.3] [list $noise_tone 123 1.1]]] $fs 3e6 150e3]
    must_fail {measure::check_tone $result $fs 512 131 -3.0 0.5} {bin 129, not at bin 131}
}

# A tone at the wrong level is refused
check tone_wrong_level {
    set weak [tones 512 [list [list [expr {$amplitude * 0.9}] 131 0.3] [list $noise_tone 123 1.1]]]
    set result [measure::sndr $weak $fs 3e6 150e3]
    must_fail {measure::check_tone $result $fs 512 131 -3.0 0.5} {not within 0.50 dB}
}

# Codes from a file
check codes_read {
    set path [scratch codes_good.txt {0 1 -1 4 -4 2}]
    set codes [measure::read_codes $path 6]
    if {$codes ne {0 1 -1 4 -4 2}} {
        return "read $codes"
    }
    return ""
}

# A truncated code file fails
check codes_truncated {
    must_fail {measure::read_codes [file join $cases codes_truncated.txt] 512} {not 512}
}

# A garbled code file fails
check codes_garbled {
    must_fail {measure::read_codes [file join $cases codes_garbled.txt] 8} {no code}
}

# A code out of range fails
check codes_range {
    set path [scratch codes_range.txt {0 1 5 -1}]
    must_fail {measure::read_codes $path 4} {no code}
}

# Thermometer levels to codes
check codes_levels {
    set levels [list [lrepeat 8 1.8] [lrepeat 8 0.0] {1.8 1.8 1.8 1.8 0 0 0 0} {1.8 1.8 1.8 1.8 1.8 1.8 0 0}]
    set codes [measure::codes_from_levels $levels 0.9]
    if {$codes ne {4 -4 0 2}} {
        return "codes $codes"
    }
    return ""
}

# A strobe with seven bits fails
check codes_levels_short {
    must_fail {measure::codes_from_levels [list [lrepeat 7 1.8]] 0.9} {not 8}
}

# Ring frequency of a damped sine
proc damped {frequency radius count {offset 0.0} {phase 0.4}} {
    global pi fs
    set samples {}
    set theta [expr {2.0 * $pi * $frequency / $fs}]
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {0.6 * pow($radius, $n) * cos($theta * $n + $phase) + $offset}]
    }
    return $samples
}

check ring_above {
    set result [measure::ring [damped 3.015e6 0.998 40] $fs]
    set fault [near [dict get $result f_hz] 3.015e6 1.0 f_hz]
    if {$fault eq ""} {
        set fault [near [dict get $result decay] 0.998 1e-6 decay]
    }
    set fault
}

check ring_below {
    set result [measure::ring [damped 2.985e6 1.001 40] $fs]
    near [dict get $result f_hz] 2.985e6 1.0 f_hz
}

# An offset does not move the frequency
check ring_offset {
    set result [measure::ring [damped 3.0e6 0.999 40 0.05] $fs]
    near [dict get $result f_hz] 3.0e6 1.0 f_hz
}

# Ring samples from a file
check ring_file {
    set lines {"time j"}
    set index 0
    foreach value [damped 3.006e6 0.999 40] {
        lappend lines [format "%.9e %.9e" [expr {$index / $fs}] $value]
        incr index
    }
    set table [measure::read_table [scratch ring_3p006.txt $lines]]
    set result [measure::ring [measure::column $table j] $fs]
    near [dict get $result f_hz] 3.006e6 1.0 f_hz
}

# Too few samples fail
check ring_truncated {
    must_fail {measure::ring [damped 3.0e6 0.999 39] $fs} {fewer than 40}
}

# A garbled sample fails
check ring_garbled {
    set samples [damped 3.0e6 0.999 40]
    lset samples 7 0.1x
    must_fail {measure::ring $samples $fs} {no number}
}

# A flat record holds no ring
check ring_flat {
    must_fail {measure::ring [lrepeat 40 0.3] $fs} {singular|no ring}
}

# A garbled table fails
check table_garbled {
    must_fail {measure::read_table [file join $cases table_garbled.txt]} {no number|fields}
}

# A missing file fails
check table_missing {
    must_fail {measure::read_table [file join $cases no_such_file.txt]} {no file}
}

# Worst error in both orders
check worst_both_orders {
    set first [measure::worst_error {0.10 -0.30 0.05} {0 0 0}]
    set second [measure::worst_error {-0.30 0.10 0.05} {0 0 0}]
    set fault [near $first 0.30 1e-12 "worst, large second"]
    if {$fault eq ""} {
        set fault [near $second 0.30 1e-12 "worst, large first"]
    }
    set fault
}

# Worst error of unequal lists fails
check worst_lengths {
    must_fail {measure::worst_error {0.1 0.2} {0}} {against}
}

# Strobe a table
check strobe_rows {
    set table [dict create names {time a} rows {{0 0} {1e-9 1} {2e-9 2} {3e-9 3} {4e-9 4}}]
    set rows [measure::strobe $table {a} 1e-9 2e-9 2]
    if {$rows ne {1 3}} {
        return "strobed $rows"
    }
    return ""
}

# A strobe beyond the table fails
check strobe_beyond {
    set table [dict create names {time a} rows {{0 0} {1e-9 1} {2e-9 2}}]
    must_fail {measure::strobe $table {a} 1e-9 2e-9 2} {no row}
}

# Code changes while phase 2 is high
# Phase 2 is high at the start and falls at 1 ns, which starts the count, so
# bit a's change at 0.5 ns is left out. After that bit a changes once in each
# phase, and bit b once as phase 2 rises and once in phase 1, so two of the
# four changes count.
proc glitch_table {} {
    return [dict create names {time ph2 a b} rows {
        {0.0e-9 1.8 1.8 1.8} {0.5e-9 1.8 0.0 1.8} {1.0e-9 0.0 0.0 1.8}
        {2.0e-9 0.0 1.8 1.8} {3.0e-9 1.8 1.8 0.0} {4.0e-9 1.8 0.0 0.0}
        {5.0e-9 0.0 0.0 0.0} {6.0e-9 0.0 0.0 1.8}}]
}

check glitches_count {
    set result [measure::glitches [glitch_table] {a b} ph2 0.9]
    set fault [near [dict get $result count] 2 0 count]
    if {$fault eq "" && [dict get $result times] ne {3.0e-9 4.0e-9}} {
        set fault "times [dict get $result times]"
    }
    set fault
}

# The gate's sense matters
# Inverted, the phase first falls at 3 ns. Bit a's change at 4 ns then falls
# in a low stretch, and only bit b's change at 6 ns counts.
check glitches_other_phase {
    set table [glitch_table]
    set rows {}
    foreach row [dict get $table rows] {
        lset row 1 [expr {1.8 - [lindex $row 1]}]
        lappend rows $row
    }
    dict set table rows $rows
    set result [measure::glitches $table {a b} ph2 0.9]
    set fault [near [dict get $result count] 1 0 count]
    if {$fault eq "" && [dict get $result times] ne {6.0e-9}} {
        set fault "times [dict get $result times]"
    }
    set fault
}

# Steady codes give no glitch
check glitches_none {
    set table [dict create names {time ph2 a} rows {{0 1.8 1.8} {1e-9 0 1.8} {2e-9 1.8 1.8} {3e-9 0 1.8}}]
    set result [measure::glitches $table {a} ph2 0.9]
    near [dict get $result count] 0 0 count
}

# A phase that never falls fails
check glitches_no_strobe {
    set table [dict create names {time ph2 a} rows {{0 0 1.8} {1e-9 1.8 0} {2e-9 1.8 1.8}}]
    must_fail {measure::glitches $table {a} ph2 0.9} {never falls}
}

# A missing bit fails
check glitches_missing_bit {
    must_fail {measure::glitches [glitch_table] {a c} ph2 0.9} {no column c}
}

# A bench's waveform file is counted and reported
# Bit q3 changes once while phase 2 is high after its first fall.
check glitches_report {
    set lines [list "time v(xdut.ph2) [join [lmap bit {1 2 3 4 5 6 7 8} {string cat v(q $bit )}] { }]"]
    foreach {time phase q3} {0 1.8 0 1e-9 0 0 2e-9 1.8 0 3e-9 1.8 1.8 4e-9 0 1.8} {
        lappend lines "$time $phase 1.8 1.8 $q3 0 0 0 0 0"
    }
    set folder [file dirname [scratch report/glitches.txt $lines]]
    set script "lappend auto_path [list [file join $::here .. scripts]]
        package require laoring_measure
        measure::report_glitches [list $folder] 1.8"
    set output [exec tclsh << $script]
    if {![regexp {code_glitches = 1\n?$} $output]} {
        return "printed: $output"
    }
    return ""
}

# A missing waveform file fails
check glitches_report_missing {
    must_fail {measure::report_glitches [file join $cases no_such_folder] 1.8} {no file}
}

# A garbled waveform file fails
check glitches_garbled {
    must_fail {measure::glitches [measure::read_table [file join $cases table_garbled.txt]] {a} ph2 0.9} {no number|fields}
}

# Columns read where phase 1 rises
# Phase 1 rises through 0.9 V halfway between 1 and 2 ns and a quarter of the
# way between 4 and 5 ns. Its fall at 3 ns and its start high are no rise.
check rising_samples {
    set table [dict create names {time ph1 o} rows {
        {0.0e-9 1.8 0.0} {1.0e-9 0.0 0.2} {2.0e-9 1.8 0.4} {3.0e-9 0.0 0.6}
        {4.0e-9 0.0 0.8} {5.0e-9 3.6 1.2}}]
    set samples [measure::at_rising $table {o} ph1 0.9]
    if {[llength $samples] != 2} {
        return "[llength $samples] rises: $samples"
    }
    set fault [near [lindex $samples 0 0] 0.3 1e-12 "first sample"]
    if {$fault eq ""} {
        set fault [near [lindex $samples 1 0] 0.9 1e-12 "second sample"]
    }
    set fault
}

# A missing column fails
check rising_missing_column {
    set table [dict create names {time ph1} rows {{0 0} {1e-9 1.8}}]
    must_fail {measure::at_rising $table {o2} ph1 0.9} {no column o2}
}

# Complex helpers for the loop-gain cases
proc cx {re im} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc cx_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc cx_near {a b tolerance what} {
    lassign $a ar ai
    lassign $b br bi
    if {hypot($ar - $br, $ai - $bi) > $tolerance * hypot($br, $bi)} {
        return "$what = $a, expected $b"
    }
    return ""
}

# Make a sweep of 40 points a decade from 1 kHz to 10 GHz
proc sweep {} {
    set frequencies {}
    for {set k 0} {$k <= 280} {incr k} {
        lappend frequencies [expr {1e3 * pow(10.0, $k / 40.0)}]
    }
    return $frequencies
}

# Make a loop gain of two real poles
# T = scale / ((1 + j f / first) (1 + j f / second))
proc two_poles {frequencies scale first second} {
    set gains {}
    foreach frequency $frequencies {
        set a [expr {$frequency / $first}]
        set b [expr {$frequency / $second}]
        lappend gains [cx_div [cx $scale 0] [cx [expr {1.0 - $a * $b}] [expr {$a + $b}]]]
    }
    return $gains
}

# Make a loop gain from magnitudes in dB and phases in degrees
proc polar {magnitudes phases} {
    global pi
    lmap db $magnitudes degrees $phases {
        set size [expr {pow(10.0, $db / 20.0)}]
        cx [expr {$size * cos($degrees * $pi / 180.0)}] [expr {$size * sin($degrees * $pi / 180.0)}]
    }
}

# A unilateral probe returns the loop gain
# With no current into the gate side, v = -T / (1 + T) and i = 0.
check tian_unilateral {
    set gains [two_poles {1e3 1e6 1e8} 1000.0 1e5 1e8]
    set voltage [lmap gain $gains {
        lassign $gain re im
        set ratio [cx_div [cx [expr {-$re}] [expr {-$im}]] [cx [expr {1.0 + $re}] $im]]
    }]
    set current [lrepeat 3 [cx 0 0]]
    foreach got [measure::tian $voltage $current] want $gains frequency {1e3 1e6 1e8} {
        set message [cx_near $got $want 1e-9 "T at $frequency Hz"]
        if {$message ne ""} {
            return $message
        }
    }
    return ""
}

# A bilateral probe returns the return ratio
# A transconductance G from the gate node g into node n, with admittances Yg
# and Yn to ground, has the return ratio G / (Yg + Yn). The voltage run reads
# v(n) = -(G + Yg) / D and the current run i = -Yg / D, with D = Yn + G + Yg.
check tian_bilateral {
    set conductance 2e-3
    foreach frequency {1e3 1e7 1e9} {
        set omega [expr {2.0 * $pi * $frequency}]
        set gate [cx 0 [expr {$omega * 1e-12}]]
        set node [cx 1e-6 [expr {$omega * 2e-12}]]
        set total [cx [expr {[lindex $node 0] + $conductance}] [expr {[lindex $gate 1] + [lindex $node 1]}]]
        set voltage [cx_div [cx [expr {-$conductance}] [expr {-[lindex $gate 1]}]] $total]
        set current [cx_div [cx 0 [expr {-[lindex $gate 1]}]] $total]
        set want [cx_div [cx $conductance 0] [cx [lindex $node 0] [expr {[lindex $gate 1] + [lindex $node 1]}]]]
        set got [lindex [measure::tian [list $voltage] [list $current]] 0]
        set message [cx_near $got $want 1e-9 "T at $frequency Hz"]
        if {$message ne ""} {
            return $message
        }
    }
    return ""
}

# Unequal probe runs fail
check tian_lengths {
    must_fail {measure::tian [list [cx 0 0] [cx 0 0]] [list [cx 0 0]]} {current points}
}

# Margin of two real poles
# The crossover is found here by bisection on the closed form.
check margin_two_poles {
    set frequencies [sweep]
    set result [measure::margin $frequencies [two_poles $frequencies 1000.0 1e5 1e8]]
    set low 1e6
    set high 1e9
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set size [expr {1000.0 / sqrt((1.0 + ($middle / 1e5) ** 2) * (1.0 + ($middle / 1e8) ** 2))}]
        if {$size > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180.0 - (atan($low / 1e5) + atan($low / 1e8)) * 180.0 / $pi}]
    foreach message [list \
            [near [dict get $result pm_deg] $margin 0.2 pm_deg] \
            [near [expr {[dict get $result crossover_hz] / $low}] 1.0 0.01 "crossover share"] \
            [near [dict get $result low_db] 60.0 0.01 low_db]] {
        if {$message ne ""} {
            return $message
        }
    }
    if {[dict get $result refused] ne ""} {
        return "refused: [dict get $result refused]"
    }
    return ""
}

# An inverted loop is refused
check margin_inverted {
    set frequencies [sweep]
    set gains [lmap gain [two_poles $frequencies 1000.0 1e5 1e8] {
        lassign $gain re im
        cx [expr {-$re}] [expr {-$im}]
    }]
    set result [measure::margin $frequencies $gains]
    if {![regexp {not positive} [dict get $result refused]] || [dict get $result pm_deg] != 0.0} {
        return "not refused: $result"
    }
    return ""
}

# A loop of 15 dB is refused, and one of 25 dB is not
check margin_low_gain {
    set frequencies [sweep]
    set weak [measure::margin $frequencies [two_poles $frequencies 5.62 1e5 1e8]]
    set strong [measure::margin $frequencies [two_poles $frequencies 17.8 1e5 1e8]]
    if {![regexp {not above 20 dB} [dict get $weak refused]] || [dict get $weak pm_deg] != 0.0} {
        return "15 dB not refused: $weak"
    }
    if {[dict get $strong refused] ne "" || [dict get $strong pm_deg] <= 0.0} {
        return "25 dB refused: $strong"
    }
    return ""
}

# A loop that never crosses unity is refused
check margin_no_crossing {
    set frequencies [sweep]
    set result [measure::margin $frequencies [lrepeat [llength $frequencies] [cx 1000 0]]]
    if {![regexp {never crosses} [dict get $result refused]] || [dict get $result pm_deg] != 0.0} {
        return "not refused: $result"
    }
    return ""
}

# The worst of three crossings, in both orders
# Magnitudes of 40, -10, 10 and -10 dB give crossings at shares 0.8, 0.5 and
# 0.5 of their steps. Phases of 0, -100, -100 and -150 degrees give margins
# of 100, 80 and 55 degrees there, and 0, -150, -150 and -100 give 60, 30
# and 55.
check margin_worst_crossing {
    set frequencies {1e3 1e4 1e5 1e6 1e7 1e8}
    set magnitudes {40 -10 10 -10 -20 -30}
    foreach phases {{0 -100 -100 -150 -150 -150} {0 -150 -150 -100 -100 -100}} want {55.0 30.0} {
        set result [measure::margin $frequencies [polar $magnitudes $phases]]
        set message [near [dict get $result pm_deg] $want 1e-6 "pm_deg for $phases"]
        if {$message ne ""} {
            return $message
        }
        set message [near [dict get $result crossover_hz] [expr {1e3 * pow(10.0, 0.8)}] 1e-3 crossover_hz]
        if {$message ne ""} {
            return $message
        }
    }
    return ""
}

# A sweep that starts away from 1 kHz fails
check margin_start {
    set frequencies [lmap frequency [sweep] {expr {$frequency / 100.0}}]
    must_fail {measure::margin $frequencies [two_poles $frequencies 1000.0 1e5 1e8]} {sweep starts}
}

# Unequal sweeps fail
check margin_lengths {
    must_fail {measure::margin {1e3 1e4} [list [cx 1 0]]} {frequencies against}
}

# SFDR of a tone and one spur
# A -3 dBFS tone at bin 131 and a spur 60 dB below it at bin 125 read
# 60 + 10 log10(1.5) dBc, since the tone's three Hann bins hold 3/2 of its own
# bin's power and the spur is its own bin alone.
proc spur_record {spurs} {
    global amplitude
    set tone_list [list [list $amplitude 131 0.3]]
    foreach spur $spurs {
        lassign $spur db bin
        lappend tone_list [list [expr {$amplitude * pow(10.0, -$db / 20.0)}] $bin 1.2]
    }
    return [tones 512 $tone_list]
}

set spur_offset [expr {10.0 * log10(1.5)}]

check sfdr_known {
    set result [measure::sfdr [spur_record {{60 125}}] $fs 3e6 150e3]
    set fault [near [dict get $result sfdr_dbc] [expr {60.0 + $spur_offset}] 0.01 sfdr_dbc]
    if {$fault eq ""} {
        set fault [near [dict get $result spur_hz] [expr {125 * $fs / 512}] 1.0 spur_hz]
    }
    if {$fault eq ""} {
        set fault [near [dict get $result tone_hz] [expr {131 * $fs / 512}] 1.0 tone_hz]
    }
    set fault
}

# A spur of twice the power reads 3 dB less
check sfdr_double_spur {
    set result [measure::sfdr [spur_record {{56.99 125}}] $fs 3e6 150e3]
    near [dict get $result sfdr_dbc] [expr {56.99 + $spur_offset}] 0.01 sfdr_dbc
}

# The larger of two spurs sets SFDR, in both orders
check sfdr_worst_both_orders {
    set first [measure::sfdr [spur_record {{55 125} {65 127}}] $fs 3e6 150e3]
    set second [measure::sfdr [spur_record {{65 125} {55 127}}] $fs 3e6 150e3]
    set fault [near [dict get $first sfdr_dbc] [expr {55.0 + $spur_offset}] 0.01 "sfdr_dbc, large spur first"]
    if {$fault eq ""} {
        set fault [near [dict get $second sfdr_dbc] [expr {55.0 + $spur_offset}] 0.01 "sfdr_dbc, large spur second"]
    }
    if {$fault eq ""} {
        set fault [near [dict get $second spur_hz] [expr {127 * $fs / 512}] 1.0 "spur_hz, large spur second"]
    }
    set fault
}

# A spur above the tone is found above it
check sfdr_spur_side {
    set result [measure::sfdr [spur_record {{60 134} {70 126}}] $fs 3e6 150e3]
    near [dict get $result spur_hz] [expr {134 * $fs / 512}] 1.0 spur_hz
}

# A larger spur outside the band is left out
check sfdr_out_of_band {
    set result [measure::sfdr [spur_record {{60 125} {20 100}}] $fs 3e6 150e3]
    near [dict get $result sfdr_dbc] [expr {60.0 + $spur_offset}] 0.01 sfdr_dbc
}

# A garbled or empty record fails
check sfdr_garbled {
    set record [spur_record {{60 125}}]
    lset record 17 0.2x
    must_fail {measure::sfdr $record $fs 3e6 150e3} {no number}
}

check sfdr_empty {
    must_fail {measure::sfdr {} $fs 3e6 150e3} {not a power of two}
}

# A clean tone has no spur
check sfdr_no_spur {
    must_fail {measure::sfdr [lrepeat 512 0.0] $fs 3e6 150e3} {edge|no spur}
}

# Mean of dB figures in power
# The mean of 10 and 20 dB in power is 10 log10(55), not 15 dB.
check mean_db_power {
    set fault [near [measure::mean_db {10 20}] [expr {10.0 * log10(55.0)}] 1e-9 "mean of 10 and 20"]
    if {$fault eq ""} {
        set fault [near [measure::mean_db {20 10}] [expr {10.0 * log10(55.0)}] 1e-9 "mean of 20 and 10"]
    }
    if {$fault eq ""} {
        set fault [near [measure::mean_db {-10 -20}] [expr {10.0 * log10(0.055)}] 1e-9 "mean of -10 and -20"]
    }
    if {$fault eq ""} {
        set fault [near [measure::mean_db {-3.5}] -3.5 1e-9 "mean of one"]
    }
    set fault
}

check mean_db_empty {
    must_fail {measure::mean_db {}} {fewer than 1}
}

check mean_db_garbled {
    must_fail {measure::mean_db {50.1 5o.2}} {no number}
}

# Sample standard deviation of dB figures
# 10, 12, 14 and 16 dB have squared deviations of 20 dB^2 in all, over 3.
check sigma_db_known {
    set fault [near [measure::sigma_db {10 12 14 16}] [expr {sqrt(20.0 / 3.0)}] 1e-9 "sigma of four"]
    if {$fault eq ""} {
        set fault [near [measure::sigma_db {-1 -3}] [expr {sqrt(2.0)}] 1e-9 "sigma of two"]
    }
    set fault
}

check sigma_db_single {
    must_fail {measure::sigma_db {52.0}} {fewer than 2}
}

check sigma_db_garbled {
    must_fail {measure::sigma_db {52.0 {} 50.0}} {no number}
}

# Arithmetic mean of figures
check mean_known {
    set fault [near [measure::mean {-10 -20}] -15.0 1e-12 "mean of -10 and -20"]
    if {$fault eq ""} {
        set fault [near [measure::mean {2.0 4.0 9.0}] 5.0 1e-12 "mean of three"]
    }
    set fault
}

check mean_empty {
    must_fail {measure::mean {}} {no figures}
}

check mean_garbled {
    must_fail {measure::mean {1.0 x2}} {no number}
}

# General least squares
# y = 2 + 3 u - 0.5 v on five points is met exactly.
check least_squares_known {
    set rows {}
    set targets {}
    foreach u {0 1 2 3 4} v {1 -1 2 5 0} {
        lappend rows [list 1.0 $u $v]
        lappend targets [expr {2.0 + 3.0 * $u - 0.5 * $v}]
    }
    lassign [measure::least_squares $rows $targets] c0 c1 c2
    set fault [near $c0 2.0 1e-9 "constant"]
    if {$fault eq ""} { set fault [near $c1 3.0 1e-9 "u weight"] }
    if {$fault eq ""} { set fault [near $c2 -0.5 1e-9 "v weight"] }
    set fault
}

check least_squares_singular {
    must_fail {measure::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} {singular}
}

check least_squares_unequal {
    must_fail {measure::least_squares {{1 2} {2 4}} {1}} {2 rows against 1}
}

# Interpolation between time points
check interpolate_known {
    set fault [near [measure::interpolate {0 1 3} {10 20 0} 2.0] 10.0 1e-12 "midway down"]
    if {$fault eq ""} { set fault [near [measure::interpolate {0 1 3} {10 20 0} 0.25] 12.5 1e-12 "a quarter up"] }
    if {$fault eq ""} { set fault [near [measure::interpolate {0 1 3} {10 20 0} 5.0] 0.0 1e-12 "past the end"] }
    set fault
}

# Make the states of a loop of known poles
# INT1 and INT2 follow the architecture's equations with a finite-gain pole
# on each state and CT/Cf1 off by a known factor, driven by a tone and a
# pseudo-random three-level DAC, so the fit must find the poles that the
# coefficients give. The T-structure's charge may carry a cubic term,
# CT/Cf1 (J + cubic J^3).
proc loop_states {count scale leak {cubic 0.0}} {
    global pi
    set i1 {}
    set j {}
    set dac {}
    set phases {}
    set u 0.0
    set v 0.0
    set state 12345
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set d [expr {0.2 * (($state >> 16) % 3 - 1)}]
        set phase [expr {2.0 * $pi * 3.0703125e6 * $n / 12e6 + 0.3}]
        set u [expr {$leak * $u - $scale * ($v + $cubic * $v ** 3) + 0.5 * (0.3 * sin($phase) + $d)}]
        set v [expr {$leak * $v + 2.0 * $u}]
        lappend i1 $u
        lappend j $v
        lappend dac $d
        lappend phases $phase
    }
    return [list $i1 $j $dac $phases]
}

check fit_loop_known {
    lassign [loop_states 200 1.02 0.999] i1 j dac phases
    set result [measure::fit_loop $i1 $j $dac $phases 12e6]
    # Poles of [[p, -c], [2p, p - 2c]]: trace 2p - 2c, determinant p^2
    set trace [expr {2.0 * 0.999 - 2.0 * 1.02}]
    set expected [expr {acos($trace / (2.0 * 0.999)) * 12e6 / (2.0 * $pi)}]
    set fault [near [dict get $result f_hz] $expected 1e-3 "fitted resonance"]
    if {$fault eq ""} { set fault [near [dict get $result decay] 0.999 1e-9 "fitted decay"] }
    if {$fault eq ""} { set fault [near [dict get $result residual_v] 0.0 1e-9 "residual"] }
    if {$fault eq "" && abs($expected - 3e6) < 10e3} { set fault "the test loop rings too near fs/4 to show a wrong fit" }
    set fault
}

check fit_loop_cubic {
    # The stream's own E[J^4]/E[J^2] over the J that enter the fit gives the
    # coupling -scale (1 + cubic E[J^4]/E[J^2]) and with it the poles.
    set cubic -0.05
    lassign [loop_states 300 1.02 0.999 $cubic] i1 j dac phases
    set result [measure::fit_loop $i1 $j $dac $phases 12e6]
    set fourth 0.0
    set second 0.0
    foreach value [lrange $j 0 end-1] {
        set fourth [expr {$fourth + $value ** 4}]
        set second [expr {$second + $value ** 2}]
    }
    set coupling [expr {-1.02 * (1.0 + $cubic * $fourth / $second)}]
    set trace [expr {2.0 * 0.999 + 2.0 * $coupling}]
    set expected [expr {acos($trace / (2.0 * 0.999)) * 12e6 / (2.0 * $pi)}]
    set fault [near [dict get $result coupling] $coupling 1e-9 "coupling at the stream's level"]
    if {$fault eq ""} { set fault [near [lindex [dict get $result int1] 6] [expr {-1.02 * $cubic}] 1e-9 "cubic coefficient"] }
    if {$fault eq ""} { set fault [near [dict get $result f_hz] $expected 1e-3 "fitted resonance"] }
    if {$fault eq ""} { set fault [near [dict get $result residual_v] 0.0 1e-9 "residual"] }
    if {$fault eq "" && abs($fourth / $second) < 0.01} { set fault "the test loop's J is too small to show the cubic" }
    set fault
}

check fit_loop_wrong_dac {
    lassign [loop_states 200 1.0 1.0] i1 j dac phases
    set result [measure::fit_loop $i1 $j [lreverse $dac] $phases 12e6]
    if {[dict get $result residual_v] < 1e-3} {
        return "a DAC out of order left a residual of [dict get $result residual_v] V"
    }
}

check fit_loop_short {
    lassign [loop_states 10 1.0 1.0] i1 j dac phases
    must_fail {measure::fit_loop $i1 $j $dac $phases 12e6} {16 or more}
}

check fit_loop_garbled {
    lassign [loop_states 40 1.0 1.0] i1 j dac phases
    lset j 7 nan?
    must_fail {measure::fit_loop $i1 $j $dac $phases 12e6} {no number}
}

# Thresholds from a quantizer's decisions
# Inputs every 10 mV from -0.8 to 0.8 V are coded against thresholds that sit
# 23 mV above the ideal ones, so each must be read within 5 mV of its place.
proc decisions {shift} {
    set pairs {}
    for {set step -80} {$step <= 80} {incr step} {
        set input [expr {$step / 100.0}]
        set code -4
        foreach ideal {-0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7} {
            if {$input > $ideal + $shift} {
                incr code
            }
        }
        lappend pairs [list $input $code]
    }
    return $pairs
}

check thresholds_known {
    set read [measure::thresholds [lreverse [decisions 0.023]]]
    foreach value $read ideal {-0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7} {
        set fault [near $value [expr {$ideal + 0.023}] 0.005 "threshold at $ideal V"]
        if {$fault ne ""} {
            return $fault
        }
    }
}

check thresholds_one_sided {
    set pairs [lmap pair [decisions 0.0] {expr {[lindex $pair 0] < 0.65 ? $pair : [list 0.6 3]}}]
    set read [measure::thresholds $pairs]
    if {[lindex $read 7] ne ""} {
        return "a threshold with no input above it read [lindex $read 7]"
    }
}

check thresholds_empty {
    must_fail {measure::thresholds {}} {no decisions}
}

if {[llength $missed] > 0} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
