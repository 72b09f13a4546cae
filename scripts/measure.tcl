# Laoring measurements

package provide laoring_measure 1.0

namespace eval ::measure {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# Read a whitespace table with a header of names
proc ::measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "measure: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "measure: $path has a row of [llength $words] fields, not $columns: '$line'"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "measure: $path has a field that is no number: '$word'"
            }
        }
        lappend rows $words
    }
    return [dict create names $names rows $rows]
}

# Pick one column of a table by name
proc ::measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "measure: no column $name among [dict get $table names]"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# Turn thermometer levels into signed codes
# Each element of levels is a list of the eight comparator voltages at one strobe.
proc ::measure::codes_from_levels {levels threshold} {
    set codes {}
    foreach strobe $levels {
        if {[llength $strobe] != 8} {
            error "measure: a strobe holds [llength $strobe] bits, not 8"
        }
        set ones 0
        foreach volts $strobe {
            set bit [expr {$volts > $threshold}]
            incr ones $bit
        }
        lappend codes [expr {$ones - 4}]
    }
    return $codes
}

# Read a file of signed codes, one a line
proc ::measure::read_codes {path count} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set codes {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![regexp {^[-+]?[0-9]+$} $line] || $line < -4 || $line > 4} {
            error "measure: $path holds '$line', which is no code from -4 to 4"
        }
        lappend codes [expr {int($line)}]
    }
    if {[llength $codes] != $count} {
        error "measure: $path holds [llength $codes] codes, not $count"
    }
    return $codes
}

# Apply a Hann window
proc ::measure::hann {values} {
    variable pi
    set count [llength $values]
    set windowed {}
    set index 0
    foreach value $values {
        lappend windowed [expr {$value * 0.5 * (1.0 - cos(2.0 * $pi * $index / $count))}]
        incr index
    }
    return $windowed
}

# Transform a real record of 2^k points
# Returns the interleaved real and imaginary parts of every bin.
proc ::measure::fft {values} {
    variable pi
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        error "measure: the record holds $count points, not a power of two"
    }

    # Reorder by reversed index
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [expr {double([lindex $values $index])}]
    }

    # Combine butterflies
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set offset 0} {$offset < $half} {incr offset} {
                set wr [expr {cos($step * $offset)}]
                set wi [expr {sin($step * $offset)}]
                set top [expr {$start + $offset}]
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Power of a full-scale sine in its three Hann bins
# A sine of amplitude A puts A^2 N^2 / 16 * 3/2 there.
proc ::measure::full_scale_power {count {full_scale 4.0}} {
    return [expr {$full_scale * $full_scale * $count * $count * 3.0 / 32.0}]
}

# Power in each bin of a windowed record
proc ::measure::bin_powers {values} {
    lassign [fft [hann $values]] re im
    set powers {}
    foreach r $re i $im {
        lappend powers [expr {$r * $r + $i * $i}]
    }
    return $powers
}

# Find a band's bins and its tone
# Takes the bin powers of a whole record and returns the lowest and highest
# bin of centre +- half_band, the strongest bin between them and the bin
# width. A tone at the band's edge is refused, because its main lobe is cut.
proc ::measure::tone_band {powers fs centre half_band} {
    set count [llength $powers]
    set resolution [expr {double($fs) / $count}]
    set low [expr {int(ceil(($centre - $half_band) / $resolution - 1e-9))}]
    set high [expr {int(floor(($centre + $half_band) / $resolution + 1e-9))}]
    if {$low < 1 || $high >= $count / 2} {
        error "measure: the band from bin $low to $high is not inside the first Nyquist zone"
    }
    set peak $low
    for {set bin $low} {$bin <= $high} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $peak]} {
            set peak $bin
        }
    }
    if {$peak <= $low || $peak >= $high} {
        error "measure: the strongest in-band bin $peak lies at the band's edge, so its main lobe is cut"
    }
    return [list $low $high $peak $resolution]
}

# SNDR and in-band noise of a record
# The band is centre +- half_band. The tone is the strongest in-band bin with its
# two neighbours, which hold a Hann window's main lobe. Full scale is a sine of
# amplitude full_scale.
proc ::measure::sndr {values fs centre half_band {full_scale 4.0}} {
    set count [llength $values]
    set powers [bin_powers $values]
    lassign [tone_band $powers $fs $centre $half_band] low high peak resolution

    # Sum signal and noise bins
    set signal 0.0
    set noise 0.0
    for {set bin $low} {$bin <= $high} {incr bin} {
        if {abs($bin - $peak) <= 1} {
            set signal [expr {$signal + [lindex $powers $bin]}]
        } else {
            set noise [expr {$noise + [lindex $powers $bin]}]
        }
    }
    if {$noise <= 0.0} {
        error "measure: no noise in the band, so SNDR is unbounded"
    }

    # Scale to full scale
    set full [full_scale_power $count $full_scale]
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        signal_dbfs [expr {10.0 * log10($signal / $full)}] \
        noise_dbfs [expr {10.0 * log10($noise / $full)}] \
        tone_hz [expr {$peak * $resolution}] \
        noise_bins [expr {$high - $low + 1 - 3}]]
}

# Refuse a record whose tone is not the one applied
# The bin is the tone's bin in the record, the level its power in dBFS.
proc ::measure::check_tone {result fs count bin level tolerance} {
    set found [expr {round([dict get $result tone_hz] * $count / double($fs))}]
    if {$found != $bin} {
        error "measure: the tone is at bin $found, not at bin $bin"
    }
    set signal [dict get $result signal_dbfs]
    if {abs($signal - $level) > $tolerance} {
        error [format "measure: the tone is at %.2f dBFS, not within %.2f dB of %.2f dBFS" $signal $tolerance $level]
    }
}

# In-band SFDR of a record
# The tone is the strongest in-band bin with its two neighbours, as in sndr,
# and the spur is the largest other in-band bin alone. With the Hann window a
# spur centred on a bin therefore reads 1.76 dB (10 log10 1.5) above the ratio
# of the two sines' powers.
proc ::measure::sfdr {values fs centre half_band} {
    set count [llength $values]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: the sample '$value' is no number"
        }
    }
    set powers [bin_powers $values]
    lassign [tone_band $powers $fs $centre $half_band] low high peak resolution

    # Find the largest other bin
    set signal 0.0
    set spur -1
    for {set bin $low} {$bin <= $high} {incr bin} {
        if {abs($bin - $peak) <= 1} {
            set signal [expr {$signal + [lindex $powers $bin]}]
        } elseif {$spur < 0 || [lindex $powers $bin] > [lindex $powers $spur]} {
            set spur $bin
        }
    }
    if {$spur < 0 || [lindex $powers $spur] <= 0.0} {
        error "measure: no spur in the band, so SFDR is unbounded"
    }
    return [dict create \
        sfdr_dbc [expr {10.0 * log10($signal / [lindex $powers $spur])}] \
        tone_hz [expr {$peak * $resolution}] \
        spur_hz [expr {$spur * $resolution}]]
}

# Check a list of dB figures
proc ::measure::db_figures {values least} {
    if {[llength $values] < $least} {
        error "measure: [llength $values] figures, fewer than $least"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: the figure '$value' is no number"
        }
    }
}

# Mean of dB figures taken in power
proc ::measure::mean_db {values} {
    db_figures $values 1
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + pow(10.0, $value / 10.0)}]
    }
    return [expr {10.0 * log10($sum / [llength $values])}]
}

# Sample standard deviation of dB figures
proc ::measure::sigma_db {values} {
    db_figures $values 2
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Ring frequency and decay from strobed samples
# Fits x[n] = a1 x[n-1] + a2 x[n-2] + c by least squares, so a damped sine
# with an offset gives r^2 = -a2 and cos(theta) = a1 / (2 r).
proc ::measure::ring {samples fs {least 40}} {
    variable pi
    set count [llength $samples]
    if {$count < $least} {
        error "measure: $count samples, fewer than $least"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "measure: the sample '$value' is no number"
        }
    }

    # Accumulate normal equations
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    for {set n 2} {$n < $count} {incr n} {
        set row [list [lindex $samples [expr {$n - 1}]] [lindex $samples [expr {$n - 2}]] 1.0]
        set target [lindex $samples $n]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $target}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve3 $matrix $vector] a1 a2 offset
    if {$a2 >= 0.0} {
        error "measure: the fit gives a2 = $a2, so the samples hold no ring"
    }
    set radius [expr {sqrt(-$a2)}]
    set cosine [expr {$a1 / (2.0 * $radius)}]
    if {abs($cosine) >= 1.0} {
        error "measure: the fit gives cos(theta) = $cosine, so the samples hold no ring"
    }
    set theta [expr {acos($cosine)}]
    return [dict create \
        f_hz [expr {$theta * $fs / (2.0 * $pi)}] \
        decay $radius \
        offset [expr {$offset / (1.0 - $a1 - $a2)}]]
}

# Solve three linear equations by elimination
proc ::measure::solve3 {matrix vector} {
    for {set i 0} {$i < 3} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row $column} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "measure: the fit is singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < 4} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < 3} {incr i} {
        lappend result [expr {[lindex $matrix $i 3] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Worst absolute error of measured against ideal values
proc ::measure::worst_error {measured ideal} {
    if {[llength $measured] != [llength $ideal] || [llength $measured] == 0} {
        error "measure: [llength $measured] measured values against [llength $ideal] ideal ones"
    }
    set worst -1.0
    foreach value $measured target $ideal {
        if {![string is double -strict $value]} {
            error "measure: the value '$value' is no number"
        }
        set worst [expr {max($worst, abs($value - $target))}]
    }
    return $worst
}

# Sample a table's columns at strobe times
# Takes the row nearest each time; the table's time step must divide the period.
proc ::measure::strobe {table names first period count} {
    set times [column $table time]
    if {[llength $times] < 2} {
        error "measure: the table holds fewer than two times"
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set columns {}
    foreach name $names {
        lappend columns [column $table $name]
    }
    set strobes {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$first + $n * $period}]
        set index [expr {int(round(($time - [lindex $times 0]) / $step))}]
        if {$index < 0 || $index >= [llength $times] || abs([lindex $times $index] - $time) > 0.01 * $step} {
            error "measure: no row at strobe $n ($time s)"
        }
        set strobe {}
        foreach values $columns {
            lappend strobe [lindex $values $index]
        }
        lappend strobes $strobe
    }
    return $strobes
}

# Count code changes while a phase is high
# A change counts when a bit crosses the threshold between two time points
# and the phase is above it at either point. Counting starts when the phase
# first falls, because the latches hold no decision before the first strobe
# and may leave the operating point at mid-rail. Returns the count and the
# times.
proc ::measure::glitches {table names phase threshold} {
    set times [column $table time]
    if {[llength $times] < 2} {
        error "measure: the table holds fewer than two times"
    }
    set gate {}
    foreach level [column $table $phase] {
        lappend gate [expr {$level > $threshold}]
    }
    set rise [lsearch -exact $gate 1]
    set first [expr {$rise < 0 ? -1 : [lsearch -exact -start $rise $gate 0]}]
    if {$first < 0} {
        error "measure: $phase never falls, so no strobe was taken"
    }

    set count 0
    set when {}
    foreach name $names {
        set levels [column $table $name]
        set previous [expr {[lindex $levels $first] > $threshold}]
        for {set index [expr {$first + 1}]} {$index < [llength $times]} {incr index} {
            set bit [expr {[lindex $levels $index] > $threshold}]
            if {$bit != $previous && ([lindex $gate $index] || [lindex $gate $index-1])} {
                incr count
                lappend when [lindex $times $index]
            }
            set previous $bit
        }
    }
    return [dict create count $count times [lsort -real $when]]
}

# Read columns where a phase rises
# Interpolates each named column linearly at every crossing of the phase
# upwards through the threshold, and returns one list of values a crossing.
proc ::measure::at_rising {table names phase threshold} {
    set times [column $table time]
    set gate [column $table $phase]
    set columns {}
    foreach name $names {
        lappend columns [column $table $name]
    }
    set samples {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [lindex $gate $index-1]
        set after [lindex $gate $index]
        if {$before > $threshold || $after <= $threshold} {
            continue
        }
        set fraction [expr {($threshold - $before) / ($after - $before)}]
        set sample {}
        foreach values $columns {
            set low [lindex $values $index-1]
            lappend sample [expr {$low + $fraction * ([lindex $values $index] - $low)}]
        }
        lappend samples $sample
    }
    return $samples
}

# Report the code changes of a loop bench's run
# The bench writes glitches.txt with phase 2 and the eight comparator outputs.
# A caller that has read the file already passes its table.
proc ::measure::report_glitches {folder vdd {table {}}} {
    if {$table eq ""} {
        set path [file join $folder glitches.txt]
        puts "reading $path"
        set table [read_table $path]
    }
    set names {}
    for {set bit 1} {$bit <= 8} {incr bit} {
        lappend names "v(q$bit)"
    }
    set result [glitches $table $names v(xdut.ph2) [expr {$vdd / 2.0}]]
    if {[dict get $result count] > 0} {
        puts "code changes in phase 2 at [lrange [dict get $result times] 0 19] s"
    }
    puts "code_glitches = [dict get $result count]"
}

# Combine two probe runs into a loop gain
# Takes the node voltage of the voltage run and the probe source's current
# of the current run, each a list of {real imaginary}, and returns the loop
# gain T = -(v - i) / (1 + v - i) at each frequency (Tian et al., "Striving
# for small-signal stability", 2001). The source's current is minus the
# injected one in ngspice's sign, so T is positive for negative feedback.
proc ::measure::tian {voltage current} {
    if {[llength $voltage] != [llength $current] || [llength $voltage] == 0} {
        error "measure: [llength $voltage] voltage points against [llength $current] current points"
    }
    set gains {}
    foreach v $voltage i $current {
        if {[llength $v] != 2 || [llength $i] != 2} {
            error "measure: a probe point is not a pair of real and imaginary parts"
        }
        lassign $v vr vi
        lassign $i ir ii
        set sr [expr {$vr - $ir}]
        set si [expr {$vi - $ii}]
        set dr [expr {1.0 + $sr}]
        set di $si
        set size [expr {$dr * $dr + $di * $di}]
        if {$size == 0.0} {
            error "measure: the loop gain is infinite at one frequency"
        }
        lappend gains [list [expr {-($sr * $dr + $si * $di) / $size}] [expr {-($si * $dr - $sr * $di) / $size}]]
    }
    return $gains
}

# Judge a loop gain and read its phase margin
# The first point must lie at the low frequency where the loop's sign is
# judged. A loop whose gain there is not positive, or not above least_db,
# is refused, and so is a loop that never crosses unity; a refused loop
# gets a margin of 0. The margin is the lowest over every unity crossing,
# and the crossover is the first crossing.
proc ::measure::margin {frequencies gains {low 1e3} {least_db 20.0}} {
    variable pi
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "measure: [llength $frequencies] frequencies against [llength $gains] gains"
    }
    if {abs([lindex $frequencies 0] / $low - 1.0) > 1e-3} {
        error "measure: the sweep starts at [lindex $frequencies 0] Hz, not $low Hz"
    }

    # Unwrap the phase from the first point
    set magnitudes {}
    set phases {}
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0.0} {
            error "measure: the loop gain is zero at one frequency"
        }
        lappend magnitudes [expr {20.0 * log10($size)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    set low_db [lindex $magnitudes 0]
    set low_re [lindex $gains 0 0]
    set result [dict create low_db $low_db crossover_hz 0.0 pm_deg 0.0 refused ""]

    # Refuse a loop of the wrong sign or too little gain
    if {$low_re <= 0.0} {
        dict set result refused [format "its gain at %g Hz is not positive (phase %.1f deg)" $low [lindex $phases 0]]
        return $result
    }
    if {$low_db <= $least_db} {
        dict set result refused [format "its gain at %g Hz is %.1f dB, not above %.0f dB" $low $low_db $least_db]
        return $result
    }

    # Find every unity crossing
    set margins {}
    for {set k 0} {$k < [llength $gains] - 1} {incr k} {
        set a [lindex $magnitudes $k]
        set b [lindex $magnitudes $k+1]
        if {($a >= 0.0) == ($b >= 0.0)} {
            continue
        }
        set share [expr {$a / ($a - $b)}]
        set f0 [lindex $frequencies $k]
        set f1 [lindex $frequencies $k+1]
        set frequency [expr {$f0 * pow($f1 / $f0, $share)}]
        set phase [expr {[lindex $phases $k] + $share * ([lindex $phases $k+1] - [lindex $phases $k])}]
        if {[llength $margins] == 0} {
            dict set result crossover_hz $frequency
        }
        lappend margins [expr {180.0 + $phase}]
    }
    if {[llength $margins] == 0} {
        dict set result refused "it never crosses unity gain"
        return $result
    }
    dict set result pm_deg [tcl::mathfunc::min {*}$margins]
    dict set result crossings [llength $margins]
    return $result
}

# Solve linear least squares by the normal equations
proc ::measure::least_squares {rows targets} {
    if {[llength $rows] == 0 || [llength $rows] != [llength $targets]} {
        error "measure: [llength $rows] rows against [llength $targets] targets"
    }
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $a * [lindex $row $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $a * $target}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "measure: the fit is singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Sum the squared residuals of a least-squares fit
proc ::measure::fit_squares {rows weights targets} {
    set squares 0.0
    foreach row $rows target $targets {
        set fitted 0.0
        foreach value $row weight $weights {
            set fitted [expr {$fitted + $value * $weight}]
        }
        set squares [expr {$squares + ($target - $fitted) ** 2}]
    }
    return $squares
}

# Interpolate a column at one time
# The times must rise. A time past either end takes the end value.
proc ::measure::interpolate {times values time} {
    set high [llength $times]
    set low 0
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$low + 1 >= [llength $times]} {
        return [lindex $values end]
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $low+1]
    set fraction [expr {($time - $t0) / ($t1 - $t0)}]
    set v0 [lindex $values $low]
    return [expr {$v0 + $fraction * ([lindex $values $low+1] - $v0)}]
}

# Mean of figures
proc ::measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: no figures to average"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: the figure '$value' is no number"
        }
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Fit the loop's equations to its states
# Takes I1 and J of each clock, the input-referred DAC value that entered
# INT1 in that clock, and the input tone's phase in that clock, and fits
#   I1[n] = g I1[n-1] + d J[n-1] + h J[n-1]^3 + k dac[n] + s sin + c cos + o
#   J[n]  = a J[n-1] + b I1[n] + o'
# by least squares. The cubic term takes up the part of the T-structure's
# charge that does not follow J linearly; left out, that part projects onto
# the correlated I1, J and DAC columns and moves g and d (see the note
# "Loop fit biased by the resonator's nonlinear charge"). The least-squares
# line through d J + h J^3 over the record's own J is d + h E[J^4]/E[J^2],
# which gives the coupling de of the record's signal level. The poles of the
# state matrix [[g, de], [b g, a + b de]] give the resonance. Returns f_hz,
# decay, the rms residual in volts, the coefficients and de.
proc ::measure::fit_loop {i1 j dac phases fs} {
    variable pi
    set count [llength $i1]
    if {$count < 16 || [llength $j] != $count || [llength $dac] != $count || [llength $phases] != $count} {
        error "measure: the loop fit needs 16 or more clocks of I1, J, DAC and phase, got $count, [llength $j], [llength $dac] and [llength $phases]"
    }
    foreach list [list $i1 $j $dac $phases] {
        foreach value $list {
            if {![string is double -strict $value]} {
                error "measure: the loop fit was given '$value', which is no number"
            }
        }
    }

    # Fit INT1, then INT2
    set rows {}
    set targets {}
    set fourth 0.0
    set second_moment 0.0
    for {set n 1} {$n < $count} {incr n} {
        set phase [lindex $phases $n]
        set resonator [lindex $j $n-1]
        lappend rows [list [lindex $i1 $n-1] $resonator [lindex $dac $n] [expr {sin($phase)}] [expr {cos($phase)}] 1.0 [expr {$resonator ** 3}]]
        lappend targets [lindex $i1 $n]
        set fourth [expr {$fourth + $resonator ** 4}]
        set second_moment [expr {$second_moment + $resonator ** 2}]
    }
    if {$second_moment <= 0.0} {
        error "measure: J is zero in every clock, so the loop fit has nothing to fit"
    }
    set first [least_squares $rows $targets]
    set squares [fit_squares $rows $first $targets]
    set rows {}
    set targets {}
    for {set n 1} {$n < $count} {incr n} {
        lappend rows [list [lindex $j $n-1] [lindex $i1 $n] 1.0]
        lappend targets [lindex $j $n]
    }
    set second [least_squares $rows $targets]
    set squares [expr {$squares + [fit_squares $rows $second $targets]}]

    # Find the poles at the record's own level
    lassign $first g d k - - - h
    lassign $second a b
    set coupling [expr {$d + $h * $fourth / $second_moment}]
    set trace [expr {$g + $a + $b * $coupling}]
    set determinant [expr {$g * $a}]
    if {$determinant <= 0.0} {
        error "measure: the loop fit gives a determinant of $determinant, so it holds no resonance"
    }
    set radius [expr {sqrt($determinant)}]
    set cosine [expr {$trace / (2.0 * $radius)}]
    if {abs($cosine) >= 1.0} {
        error "measure: the loop fit gives cos(theta) = $cosine, so it holds no resonance"
    }
    return [dict create \
        f_hz [expr {acos($cosine) * $fs / (2.0 * $pi)}] \
        decay $radius \
        residual_v [expr {sqrt($squares / (2.0 * ($count - 1)))}] \
        int1 $first int2 $second coupling $coupling]
}

# Find a quantizer's thresholds from its decisions
# Takes pairs of input and signed code (-4 to 4). Threshold k lies between
# the inputs that gave a code below k - 4 and those that gave k - 4 or more.
# It is placed mid-way in the interval that misclassifies the fewest pairs,
# and a threshold with no pair on one side is returned as an empty element.
proc ::measure::thresholds {pairs} {
    if {[llength $pairs] == 0} {
        error "measure: no decisions to read thresholds from"
    }
    set sorted [lsort -real -index 0 $pairs]
    set result {}
    for {set k 1} {$k <= 8} {incr k} {
        set below 0
        set above 0
        foreach pair $sorted {
            if {[lindex $pair 1] >= $k - 4} {
                incr above
            } else {
                incr below
            }
        }
        if {$below == 0 || $above == 0} {
            lappend result {}
            continue
        }

        # Slide the threshold up through the sorted inputs
        # Past each input the count of misplaced pairs grows by one if that
        # input gave the higher code and falls by one if it gave a lower one.
        set errors $below
        set best $errors
        set place -1
        set count [llength $sorted]
        for {set index 0} {$index < $count} {incr index} {
            incr errors [expr {[lindex $sorted $index 1] >= $k - 4 ? 1 : -1}]
            if {$errors < $best} {
                set best $errors
                set place $index
            }
        }
        if {$place < 0} {
            lappend result [expr {[lindex $sorted 0 0] - 1e-3}]
        } elseif {$place == $count - 1} {
            lappend result [expr {[lindex $sorted end 0] + 1e-3}]
        } else {
            lappend result [expr {([lindex $sorted $place 0] + [lindex $sorted $place+1 0]) / 2.0}]
        }
    }
    return $result
}
