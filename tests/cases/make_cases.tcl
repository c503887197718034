#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

# Every file written here is rewritten on each run of tests/run.tcl, so a case is
# changed in this script and never in its file.
proc write_file {name text} {
    global here
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc number {x} {
    return [format {%.8e} $x]
}

# BIQUAD RESPONSES

# Bandpass with peak gain Q and lowpass with unity DC gain, s = j f/f0.
proc biquad {f f0 q} {
    set w [expr {$f / $f0}]
    set realDen [expr {1.0 - $w * $w}]
    set imagDen [expr {$w / $q}]
    set norm [expr {$realDen * $realDen + $imagDen * $imagDen}]
    set bandRe [expr {$w * $imagDen / $norm}]
    set bandIm [expr {$w * $realDen / $norm}]
    set lowRe [expr {$realDen / $norm}]
    set lowIm [expr {-$imagDen / $norm}]
    return [list $bandRe $bandIm $lowRe $lowIm]
}

proc log_sweep {start stop perDecade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$start * pow(10.0, double($i) / $perDecade)}]
    }
    return $points
}

# Default layout, scale repeated before each vector
set text ""
foreach f [log_sweep 1e6 4e8 50] {
    lassign [biquad $f 20e6 1.0] bandRe bandIm lowRe lowIm
    append text " [number $f]  [number $bandRe]  [number $bandIm]  [number $f]  [number $lowRe]  [number $lowIm] \n"
}
write_file bp_20meg_q1.txt $text

# Single scale with vector names
set text " frequency       v(bp)           v(bp)          \n"
foreach f [log_sweep 1e5 1e9 40] {
    lassign [biquad $f 10e6 2.0] bandRe bandIm
    append text " [number $f]  [number $bandRe]  [number $bandIm] \n"
}
write_file bp_10meg_q2.txt $text

# LOOP GAINS

# Two poles, T = a0 / ((1 + jf/p1) (1 + jf/p2))
proc two_pole {f a0 p1 p2} {
    set re1 1.0
    set im1 [expr {$f / $p1}]
    set re2 1.0
    set im2 [expr {$f / $p2}]
    set re [expr {$re1 * $re2 - $im1 * $im2}]
    set im [expr {$re1 * $im2 + $im1 * $re2}]
    set norm [expr {$re * $re + $im * $im}]
    return [list [expr {$a0 * $re / $norm}] [expr {-$a0 * $im / $norm}]]
}

set text ""
foreach f [log_sweep 1e3 1e10 40] {
    lassign [two_pole $f 1000.0 1e5 50e6] re im
    append text " [number $f]  [number $re]  [number $im] \n"
}
write_file loop_two_pole.txt $text

set text ""
foreach f [log_sweep 1e3 1e10 40] {
    lassign [two_pole $f 1000.0 1e5 50e6] re im
    append text " [number $f]  [number [expr {-$re}]]  [number [expr {-$im}]] \n"
}
write_file loop_inverted.txt $text

set text ""
foreach f [log_sweep 1e3 1e6 40] {
    lassign [two_pole $f 1000.0 1e5 50e6] re im
    append text " [number $f]  [number $re]  [number $im] \n"
}
write_file loop_short.txt $text

# TRANSIENT WAVEFORMS

# 20 MHz square wave, 0 to 1.8 V, 1 ns edges, first edge rising at 0.3 ns
set text " [number 0.0]  [number 0.0] \n"
for {set k 0} {$k < 320} {incr k} {
    set start [expr {0.3e-9 + $k * 25e-9}]
    set from [expr {$k % 2 == 0 ? 0.0 : 1.8}]
    set to [expr {1.8 - $from}]
    append text " [number $start]  [number $from] \n"
    append text " [number [expr {$start + 1e-9}]]  [number $to] \n"
}
append text " [number 8.1e-6]  [number 0.0] \n"
write_file square_20meg.txt $text

# Square waves whose frequency steps at 2 us, from 20 to 15 MHz and from 15 to 20 MHz, each
# edge 1 ns long and starting at a whole number of half-periods
foreach {name before after} {step_20_15.txt 20e6 15e6 step_15_20.txt 15e6 20e6} {
    set text " [number 0.0]  [number 0.0] \n"
    set level 0.0
    set t 0.0
    while {$t < 6e-6} {
        set half [expr {$t < 2e-6 - 1e-12 ? 0.5 / $before : 0.5 / $after}]
        set t [expr {$t + $half}]
        append text " [number $t]  [number $level] \n"
        set level [expr {1.8 - $level}]
        append text " [number [expr {$t + 1e-9}]]  [number $level] \n"
    }
    write_file $name $text
}

# 20 MHz sine whose amplitude grows as 1 - exp(-t / 100 ns)
set text ""
for {set i 0} {$i <= 1500} {incr i} {
    set t [expr {$i * 1e-9}]
    set v [expr {0.2 * (1.0 - exp(-$t / 100e-9)) * sin(2.0 * $pi * 20e6 * $t)}]
    append text " [number $t]  [number $v] \n"
}
write_file sine_growing.txt $text

# Two settling nodes, the second ringing, in the default layout
set text ""
for {set i 0} {$i <= 1200} {incr i} {
    set t [expr {$i * 10e-9}]
    set first [expr {1.2 * (1.0 - exp(-$t / 1e-6))}]
    set second [expr {0.9 + 0.3 * exp(-$t / 0.5e-6) * cos(2.0 * $pi * 2e6 * $t)}]
    append text " [number $t]  [number $first]  [number $t]  [number $second] \n"
}
write_file settle_two.txt $text

# FOURIER TEXT

proc fourier_text {vector magnitudes printedThd} {
    set text "Fourier analysis for $vector:\n"
    append text "  No. Harmonics: [llength $magnitudes], THD: $printedThd %, Gridsize: 200, Interpolation Degree: 2\n\n"
    append text "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase\n"
    append text "-------- ---------   ---------   -----       ---------   -----------\n"
    set index 0
    foreach magnitude $magnitudes {
        append text [format " %-7d %-11g %-11g %-11g %-11g %-11g\n" $index [expr {$index * 2e6}] \
            $magnitude 0 [expr {$magnitude / [lindex $magnitudes 1]}] 0]
        incr index
    }
    return $text
}

set harmonics {0.001 0.1 0.001 0.002 0 0 0 0 0 0}
write_file fourier_thd.txt "[fourier_text v(lpp) $harmonics 2.23607]\n[fourier_text v(lpn) {0 0.1 0 0.0005 0 0 0 0 0 0} 0.5]"
write_file fourier_nan.txt [fourier_text v(lpp) $harmonics nan]
write_file fourier_mismatch.txt [fourier_text v(lpp) $harmonics 1.11803]
write_file fourier_short.txt [join [lrange [split [fourier_text v(lpp) $harmonics 2.23607] \n] 0 8] \n]

# BROKEN FILES

write_file empty.txt ""
write_file garbled.txt " 1.00000000e+06  4.97509344e-03  4.96265570e-02 \n 1.58489319e+06  1.2403x663e-02  7.77672465e-02 \n 2.51188643e+06  3.05756625e-02  1.19803840e-01 \n"
write_file nan.txt " 1.00000000e+06  4.97509344e-03  4.96265570e-02 \n 1.58489319e+06  nan  7.77672465e-02 \n 2.51188643e+06  3.05756625e-02  1.19803840e-01 \n"
write_file ragged.txt " 1.00000000e+06  4.97509344e-03  4.96265570e-02 \n 1.58489319e+06  1.24031663e-02 \n 2.51188643e+06  3.05756625e-02  1.19803840e-01 \n"
write_file flat.txt " 1.00000000e+06  1.0  0.0 \n 2.0e+06  1.0  0.0 \n 3.0e+06  1.0  0.0 \n 4.0e+06  1.0  0.0 \n"

# NGSPICE RUNS

cd $here
foreach deck {rlc_bandpass thd_source} {
    if {[catch {exec ngspice -b $deck.cir 2>@1} output]} {
        puts stderr "ngspice failed on $deck.cir: $output"
        exit 1
    }
    write_file $deck.log $output
}

write_file cases.txt "make_cases.tcl writes the sweeps, waveforms, Fourier texts and broken files here on every run of\ntests/run.tcl, and the ngspice logs from the .cir decks. The other files are written by hand.\n"
