package require Tcl 8.6

namespace eval measure {
    namespace export read_wrdata read_ac read_tran bandpass at_frequency \
        unity_gain double_injection phase_zero crossings count_edges osc_frequency \
        settle_time settle_column sar_search thd worst
}

# FILE READING

# Read an ngspice wrdata file into a list of rows of doubles. A header line
# (set wr_vecnames) is returned in the variable named by namesVar.
proc measure::read_wrdata {path {namesVar ""}} {
    if {$namesVar ne ""} {
        upvar 1 $namesVar names
    }
    set names {}
    if {![file isfile $path]} {
        error "wrdata file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set columns -1
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path line $lineNumber: garbled"
        }
        if {$rows eq {} && $names eq {} && [IsHeader $line]} {
            set names $line
            continue
        }
        set row {}
        foreach token $line {
            if {![string is double -strict $token] || [string match -nocase *nan* $token]
                    || [string match -nocase *inf* $token]} {
                error "$path line $lineNumber: not a finite number: $token"
            }
            lappend row [expr {double($token)}]
        }
        if {$columns < 0} {
            set columns [llength $row]
        } elseif {[llength $row] != $columns} {
            error "$path line $lineNumber: [llength $row] columns, expected $columns"
        }
        lappend rows $row
    }
    if {$rows eq {}} {
        error "wrdata file $path holds no data"
    }
    if {$names ne {} && [llength $names] != $columns} {
        error "$path: header names [llength $names] columns, data has $columns"
    }
    return $rows
}

proc measure::IsHeader {line} {
    foreach token $line {
        if {![regexp {^[A-Za-z][^ ]*$} $token] || [string is double -strict $token]} {
            return 0
        }
    }
    return 1
}

# Split rows into a scale and vectors of width values each. Both layouts of
# wrdata are accepted: the scale repeated before every vector (the default)
# or written once (set wr_singlescale).
proc measure::SplitVectors {path rows count width} {
    set columns [llength [lindex $rows 0]]
    if {$columns == $count * ($width + 1)} {
        set repeated 1
    } elseif {$columns == 1 + $count * $width} {
        set repeated 0
    } else {
        error "$path: $columns columns do not hold $count vectors of width $width"
    }
    set scale {}
    for {set v 0} {$v < $count} {incr v} {
        set column($v) {}
    }
    set previous -Inf
    foreach row $rows {
        set x [lindex $row 0]
        if {$x < $previous} {
            error "$path: scale goes back at $x"
        }
        set previous $x
        lappend scale $x
        for {set v 0} {$v < $count} {incr v} {
            if {$repeated} {
                set first [expr {$v * ($width + 1)}]
                if {[lindex $row $first] != $x} {
                    error "$path: scale of vector $v differs at $x"
                }
                incr first
            } else {
                set first [expr {1 + $v * $width}]
            }
            if {$width == 1} {
                lappend column($v) [lindex $row $first]
            } else {
                lappend column($v) [lrange $row $first [expr {$first + $width - 1}]]
            }
        }
    }
    set vectors {}
    for {set v 0} {$v < $count} {incr v} {
        lappend vectors $column($v)
    }
    return [list $scale $vectors]
}

# AC sweep: returns {freq {vector ...}}, each vector a list of {re im}.
proc measure::read_ac {path {count 1}} {
    set rows [read_wrdata $path]
    if {[llength $rows] < 3} {
        error "$path: an AC sweep needs at least 3 points"
    }
    lassign [SplitVectors $path $rows $count 2] freq vectors
    if {[lindex $freq 0] <= 0} {
        error "$path: frequency must be positive"
    }
    return [list $freq $vectors]
}

# Transient: returns {time {vector ...}}, each vector a list of values.
proc measure::read_tran {path {count 1}} {
    set rows [read_wrdata $path]
    return [SplitVectors $path $rows $count 1]
}

# COMPLEX RESPONSE HELPERS

proc measure::Db {point} {
    lassign $point re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0} {
        error "zero magnitude in response"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Phase in degrees, unwrapped along the sweep from a start inside (-180, 180].
proc measure::UnwrappedPhase {vector} {
    set phases {}
    set previous {}
    foreach point $vector {
        lassign $point re im
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne {}} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Linear interpolation in log f between points index and index+1.
proc measure::LogInterpolate {freq values index f} {
    set f1 [lindex $freq $index]
    set f2 [lindex $freq [expr {$index + 1}]]
    set y1 [lindex $values $index]
    set y2 [lindex $values [expr {$index + 1}]]
    set weight [expr {log($f / $f1) / log($f2 / $f1)}]
    return [expr {$y1 + $weight * ($y2 - $y1)}]
}

# Frequency where values cross level between index and index+1, in log f.
proc measure::LogCrossing {freq values index level} {
    set f1 [lindex $freq $index]
    set f2 [lindex $freq [expr {$index + 1}]]
    set y1 [lindex $values $index]
    set y2 [lindex $values [expr {$index + 1}]]
    set weight [expr {($level - $y1) / ($y2 - $y1)}]
    return [expr {$f1 * pow($f2 / $f1, $weight)}]
}

# BANDPASS, LOWPASS AND LOOP GAIN

# Returns {f0 q peak_db}. f0 is the vertex of a parabola through the three
# points around the peak in (log f, dB), Q is f0 over the -3.01 dB width.
proc measure::bandpass {freq vector} {
    set db [lmap point $vector {Db $point}]
    set last [expr {[llength $db] - 1}]
    set peak 0
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $db $i] > [lindex $db $peak]} {
            set peak $i
        }
    }
    if {$peak == 0 || $peak == $last} {
        error "bandpass peak at the edge of the sweep ([lindex $freq $peak] Hz)"
    }

    # Parabolic vertex
    set x0 [expr {log10([lindex $freq [expr {$peak - 1}]])}]
    set x1 [expr {log10([lindex $freq $peak])}]
    set x2 [expr {log10([lindex $freq [expr {$peak + 1}]])}]
    set y0 [lindex $db [expr {$peak - 1}]]
    set y1 [lindex $db $peak]
    set y2 [lindex $db [expr {$peak + 1}]]
    set slope01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($slope12 - $slope01) / ($x2 - $x0)}]
    if {$curvature >= 0} {
        error "bandpass peak is not a maximum"
    }
    set b [expr {$slope01 - $curvature * ($x0 + $x1)}]
    set xPeak [expr {-$b / (2.0 * $curvature)}]
    set peakDb [expr {$y1 + $slope01 * ($xPeak - $x1) + $curvature * ($xPeak - $x0) * ($xPeak - $x1)}]
    set f0 [expr {pow(10.0, $xPeak)}]

    # -3 dB crossings
    set level [expr {$peakDb - 10.0 * log10(2.0)}]
    set lower {}
    for {set i $peak} {$i > 0} {incr i -1} {
        if {[lindex $db [expr {$i - 1}]] < $level} {
            set lower [LogCrossing $freq $db [expr {$i - 1}] $level]
            break
        }
    }
    set upper {}
    for {set i $peak} {$i < $last} {incr i} {
        if {[lindex $db [expr {$i + 1}]] < $level} {
            set upper [LogCrossing $freq $db $i $level]
            break
        }
    }
    if {$lower eq {} || $upper eq {}} {
        error "bandpass -3 dB crossing missing inside the sweep"
    }
    return [list $f0 [expr {$f0 / ($upper - $lower)}] $peakDb]
}

# Returns {magnitude_db phase_deg} at frequency f.
proc measure::at_frequency {freq vector f} {
    set last [expr {[llength $freq] - 1}]
    if {$f < [lindex $freq 0] || $f > [lindex $freq $last]} {
        error "frequency $f outside the sweep"
    }
    set db [lmap point $vector {Db $point}]
    set phase [UnwrappedPhase $vector]
    set index 0
    while {$index < $last - 1 && [lindex $freq [expr {$index + 1}]] < $f} {
        incr index
    }
    return [list [LogInterpolate $freq $db $index $f] [LogInterpolate $freq $phase $index $f]]
}

# Returns {unity_frequency phase_margin_deg} of a loop gain T, for a loop
# that closes as A/(1+T), so T is positive and real at low frequency. An
# inverted T (positive feedback) gives a negative margin.
proc measure::unity_gain {freq vector} {
    set db [lmap point $vector {Db $point}]
    set phase [UnwrappedPhase $vector]
    if {[lindex $db 0] <= 0} {
        error "loop gain is below unity at the start of the sweep"
    }
    set last [expr {[llength $db] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        if {[lindex $db [expr {$i + 1}]] <= 0} {
            set unity [LogCrossing $freq $db $i 0.0]
            set margin [expr {180.0 + [LogInterpolate $freq $phase $i $unity]}]
            # A loop that starts inverted is positive feedback at DC. Wrapping the margin
            # into (-180, 180] makes it negative instead of 180 degrees too good.
            while {$margin > 180.0} {
                set margin [expr {$margin - 360.0}]
            }
            while {$margin <= -180.0} {
                set margin [expr {$margin + 360.0}]
            }
            return [list $unity $margin]
        }
    }
    error "loop gain does not cross unity inside the sweep"
}

# Loop gain from the two runs of a double injection (Middlebrook), point by point:
# T = (Tv Ti - 1) / (Tv + Ti + 2), with each point a {re im} pair.
proc measure::double_injection {tv ti} {
    if {[llength $tv] != [llength $ti] || [llength $tv] == 0} {
        error "double injection: the two runs have [llength $tv] and [llength $ti] points"
    }
    set result {}
    foreach v $tv i $ti {
        lassign $v vr vi
        lassign $i ir ii
        set nr [expr {$vr * $ir - $vi * $ii - 1.0}]
        set ni [expr {$vr * $ii + $vi * $ir}]
        set dr [expr {$vr + $ir + 2.0}]
        set di [expr {$vi + $ii}]
        set d2 [expr {$dr * $dr + $di * $di}]
        if {$d2 == 0.0} {
            error "double injection: Tv + Ti + 2 is zero"
        }
        lappend result [list [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]]
    }
    return $result
}

# Returns {frequency gain} where a loop's phase first crosses zero, in either direction,
# from a point whose gain is above unity. The gain there is linear, from db in log f.
proc measure::phase_zero {freq phase db} {
    if {[llength $phase] != [llength $freq] || [llength $db] != [llength $freq]} {
        error "phase zero: [llength $freq] frequencies, [llength $phase] phases, [llength $db] gains"
    }
    foreach values [list $freq $phase $db] kind {frequency phase gain} {
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "phase zero: a $kind is not a number ($value)"
            }
        }
    }
    for {set i 0} {$i < [llength $freq] - 1} {incr i} {
        set a [lindex $phase $i]
        set b [lindex $phase [expr {$i + 1}]]
        if {($a > 0) != ($b > 0) && [lindex $db $i] > 0} {
            set crossing [LogCrossing $freq $phase $i 0.0]
            return [list $crossing [expr {pow(10.0, [LogInterpolate $freq $db $i $crossing] / 20.0)}]]
        }
    }
    error "phase zero: the phase does not cross zero with gain above unity in the sweep"
}

# TRANSIENT WAVEFORMS

# Threshold crossings as a list of {time direction}, direction 1 rising
# and -1 falling, with the time interpolated linearly.
proc measure::crossings {time values threshold} {
    set result {}
    set previous [expr {[lindex $values 0] > $threshold}]
    set count [llength $values]
    for {set i 1} {$i < $count} {incr i} {
        set above [expr {[lindex $values $i] > $threshold}]
        if {$above != $previous} {
            set t1 [lindex $time [expr {$i - 1}]]
            set t2 [lindex $time $i]
            set v1 [lindex $values [expr {$i - 1}]]
            set v2 [lindex $values $i]
            set t [expr {$t1 + ($threshold - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
            lappend result [list $t [expr {$above ? 1 : -1}]]
            set previous $above
        }
    }
    return $result
}

# Number of crossings of both directions with t0 <= t <= t1.
proc measure::count_edges {time values threshold t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "window $t0 to $t1 outside the waveform"
    }
    set count 0
    foreach crossing [crossings $time $values $threshold] {
        set t [lindex $crossing 0]
        if {$t >= $t0 && $t <= $t1} {
            incr count
        }
    }
    return $count
}

# Crossings of both directions from t0 to t1 counted as a continuous phase, in edges. The
# phase is interpolated between rising crossings, two edges a period, so that a duty cycle
# off 50% does not bend it.
proc measure::edge_phase {time values threshold t0 t1} {
    if {$t1 <= $t0} {
        error "empty span $t0 to $t1"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "span $t0 to $t1 outside the waveform"
    }
    set rises {}
    foreach crossing [crossings $time $values $threshold] {
        if {[lindex $crossing 1] == 1} {
            lappend rises [lindex $crossing 0]
        }
    }
    return [expr {2.0 * ([Phase $rises $t1] - [Phase $rises $t0])}]
}

proc measure::Phase {times t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "no crossing on both sides of $t"
    }
    set before [lindex $times $index]
    set after [lindex $times [expr {$index + 1}]]
    return [expr {$index + ($t - $before) / ($after - $before)}]
}

# Edges that a count window opening at open gains (positive) or loses against the settled
# rate, taken over [settled, end], for the part of the window before settled. The rest of
# the window adds nothing once the rate has settled, so the drift is returned with it: the
# change of rate between the two halves of [settled, end], in edges over window seconds.
proc measure::step_count_error {time values threshold open settled end window} {
    if {$settled <= $open} {
        error "settling span starts at $settled, before the window opens at $open"
    }
    set middle [expr {($settled + $end) / 2.0}]
    set rate [expr {[edge_phase $time $values $threshold $settled $end] / ($end - $settled)}]
    set first [expr {[edge_phase $time $values $threshold $settled $middle] / ($middle - $settled)}]
    set second [expr {[edge_phase $time $values $threshold $middle $end] / ($end - $middle)}]
    set error [expr {[edge_phase $time $values $threshold $open $settled] - $rate * ($settled - $open)}]
    return [list $error [expr {($second - $first) * $window}] $rate]
}

# Mean frequency between the first and last rising crossing of level in
# [t0, t1]. The level defaults to the mean value over the window.
proc measure::osc_frequency {time values t0 t1 {level {}}} {
    if {$level eq {}} {
        set sum 0.0
        set count 0
        foreach t $time v $values {
            if {$t >= $t0 && $t <= $t1} {
                set sum [expr {$sum + $v}]
                incr count
            }
        }
        if {$count == 0} {
            error "no samples in $t0 to $t1"
        }
        set level [expr {$sum / $count}]
    }
    set rises {}
    foreach crossing [crossings $time $values $level] {
        lassign $crossing t direction
        if {$direction == 1 && $t >= $t0 && $t <= $t1} {
            lappend rises $t
        }
    }
    if {[llength $rises] < 3} {
        error "fewer than 3 rising crossings in $t0 to $t1"
    }
    return [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# Time after which every cycle's amplitude (half its peak-to-peak) stays
# within a fraction band of the last cycle's. Cycles run between rising
# crossings of level.
proc measure::settle_time {time values band {level 0.0}} {
    set rises {}
    foreach crossing [crossings $time $values $level] {
        if {[lindex $crossing 1] == 1} {
            lappend rises [lindex $crossing 0]
        }
    }
    if {[llength $rises] < 3} {
        error "fewer than 3 cycles in the waveform"
    }
    set amplitudes {}
    set cycle 0
    set high -Inf
    set low Inf
    foreach t $time v $values {
        if {$t < [lindex $rises 0]} {
            continue
        }
        if {$cycle + 1 < [llength $rises] && $t >= [lindex $rises [expr {$cycle + 1}]]} {
            lappend amplitudes [expr {($high - $low) / 2.0}]
            incr cycle
            set high -Inf
            set low Inf
            if {$cycle + 1 == [llength $rises]} {
                break
            }
        }
        set high [expr {max($high, $v)}]
        set low [expr {min($low, $v)}]
    }
    set final [lindex $amplitudes end]
    set settled [lindex $rises 0]
    for {set i 0} {$i < [llength $amplitudes]} {incr i} {
        if {abs([lindex $amplitudes $i] - $final) > $band * $final} {
            set settled [lindex $rises [expr {$i + 1}]]
        }
    }
    return $settled
}

# Time in [t0, t1] after which vector column (1 for the first) of a
# transient wrdata file stays within tolerance of its value at t1. The
# file may hold any number of vectors in either wrdata layout.
proc measure::settle_column {path column tolerance t0 t1} {
    set rows [read_wrdata $path names]
    set columns [llength [lindex $rows 0]]
    set count [expr {$names ne {} ? $columns - 1 : $columns / 2}]
    if {$column < 1 || $column > $count} {
        error "$path: no vector $column among $count"
    }
    lassign [SplitVectors $path $rows $count 1] time vectors
    set values [lindex $vectors [expr {$column - 1}]]
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end] || $t1 <= $t0} {
        error "$path: window $t0 to $t1 outside the waveform"
    }
    set final {}
    foreach t $time v $values {
        if {$t <= $t1} {
            set final $v
        }
    }
    set settled $t0
    set outside 0
    foreach t $time v $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {abs($v - $final) > $tolerance} {
            set outside 1
        } elseif {$outside} {
            set settled $t
            set outside 0
        }
    }
    return $settled
}

# TRIM SEARCH

# The code that the calibration logic reaches: seven trials from 64, a bit
# kept when f0 is not above the target. command is called as {*}command code.
proc measure::sar_search {command target {traceVar ""}} {
    if {$traceVar ne ""} {
        upvar 1 $traceVar trace
    }
    set trace {}
    set code 0
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set f0 [uplevel #0 [linsert $command end $trial]]
        if {![string is double -strict $f0] || $f0 != $f0} {
            error "trim search: code $trial gave $f0"
        }
        lappend trace [list $trial $f0]
        if {$f0 <= $target} {
            set code $trial
        }
    }
    return $code
}

# FOURIER

# THD in percent of vector from the text that ngspice prints for fourier.
# The printed THD is checked against the harmonic table it comes with.
proc measure::thd {text vector} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "Fourier analysis for $vector:"]
    if {$start < 0} {
        error "no fourier analysis for $vector"
    }
    set header [lindex $lines [expr {$start + 1}]]
    if {![regexp {No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%} $header -> harmonics printed]} {
        error "fourier header for $vector is garbled"
    }
    if {![string is double -strict $printed] || [string match -nocase *nan* $printed]} {
        error "fourier THD for $vector is not a number: $printed"
    }
    set fundamental {}
    set sum 0.0
    set found 0
    set rule [lsearch -regexp [lrange $lines $start [expr {$start + 5}]] {^-+ }]
    if {$rule < 0} {
        error "fourier table for $vector is garbled"
    }
    set first [expr {$start + $rule + 1}]
    foreach line [lrange $lines $first [expr {$first + $harmonics - 1}]] {
        if {[llength $line] != 6} {
            error "fourier table for $vector is garbled: $line"
        }
        lassign $line index frequency magnitude
        if {![string is integer -strict $index] || ![string is double -strict $magnitude]} {
            error "fourier table for $vector is garbled: $line"
        }
        if {$index != $found} {
            error "fourier table for $vector skips harmonic $found"
        }
        if {$index == 1} {
            set fundamental $magnitude
        } elseif {$index > 1} {
            set sum [expr {$sum + $magnitude * $magnitude}]
        }
        incr found
    }
    if {$found != $harmonics || $fundamental eq {} || $fundamental == 0} {
        error "fourier table for $vector is incomplete"
    }
    set computed [expr {100.0 * sqrt($sum) / abs($fundamental)}]
    if {abs($computed - $printed) > 1e-3 * max($computed, $printed) + 1e-9} {
        error "fourier THD for $vector is $printed % but its table gives $computed %"
    }
    return [expr {double($printed)}]
}

# WORST OF

# Worst of a list of {where value} pairs: returns {value where} for the
# minimum (kind min) or the maximum (kind max).
proc measure::worst {kind pairs} {
    if {$kind ni {min max}} {
        error "worst kind must be min or max, not $kind"
    }
    if {[llength $pairs] == 0} {
        error "worst of an empty list"
    }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "worst: not a {where value} pair: $pair"
        }
        lassign $pair where value
        if {![string is double -strict $value] || $value != $value} {
            error "worst: $where has no number ($value)"
        }
        if {$best eq {} || ($kind eq "min" && $value < [lindex $best 0])
                || ($kind eq "max" && $value > [lindex $best 0])} {
            set best [list $value $where]
        }
    }
    return $best
}

# Items {group where value} sorted into the named groups, each group a list of {where value}
# pairs in the items' order. An item of a group that is not named fails, and so does a named
# group that no item reaches, so a misspelt group can't leave a worst pick short of a figure.
proc measure::group {groups items} {
    set sorted {}
    foreach group $groups {
        dict set sorted $group {}
    }
    foreach item $items {
        if {[llength $item] != 3} {
            error "group: not a {group where value} item: $item"
        }
        lassign $item group where value
        if {![dict exists $sorted $group]} {
            error "group: $where is in group '$group', not one of [join $groups {, }]"
        }
        dict lappend sorted $group [list $where $value]
    }
    dict for {group pairs} $sorted {
        if {[llength $pairs] == 0} {
            error "group: no item in group $group"
        }
    }
    return $sorted
}

package provide measure 1.0
