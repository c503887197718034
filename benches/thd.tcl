namespace eval thd {
    variable target 1.0       ;# THD in % that sets the top of the dynamic range
    # A run within 10% of the target ends the search. At tt, interpolating in log-log between
    # the two runs that bracket it came within 0.1% of a further run at the target; that
    # comparison was made once, on an earlier tree, and not at the other corners.
    variable tolerance 0.1
    variable runs 4           ;# level runs after the 100 mVpp one
    variable ceiling 1600.0   ;# mVpp, 400 mV peak on each side
}

# LEVEL SEARCH
# Input level in mVpp at which the THD reaches target, from points {level thd swing} and
# further runs of {*}command level, which returns {thd swing}. THD is taken as a power of the
# level between neighbouring runs, so the search interpolates in log-log. Below or above the
# target alone it extrapolates with the measured exponent, aimed 20% past the target so that
# the next run brackets it. Returns {level swing runs}, the swing interpolated likewise.
proc thd::level_search {command target points limit {tolerance 0.03} {ceiling 1e9}} {
    set runs 0
    while 1 {
        set below {}
        set above {}
        foreach point [lsort -real -index 0 $points] {
            lassign $point level thd
            if {![string is double -strict $thd] || $thd <= 0 || $level <= 0} {
                error "level search: no positive THD at $level mVpp ($thd)"
            }
            if {$thd < $target} {
                lappend below $point
            } else {
                lappend above $point
            }
        }

        if {$below ne {} && $above ne {}} {
            set low [lindex $below end]
            set high [lindex $above 0]
            if {[lindex $low 0] > [lindex $high 0]} {
                error "level search: THD falls from [lindex $high 1]% at [lindex $high 0] mVpp to [lindex $low 1]% at [lindex $low 0] mVpp"
            }
            set level [LogLog [lindex $low 1] [lindex $low 0] [lindex $high 1] [lindex $high 0] $target]
            set swing [LogLog [lindex $low 0] [lindex $low 2] [lindex $high 0] [lindex $high 2] $level]
            set closest [tcl::mathfunc::min {*}[lmap point $points {expr {abs([lindex $point 1] / $target - 1.0)}}]]
            if {$closest <= $tolerance || $runs >= $limit} {
                return [list $level $swing $runs]
            }
        } elseif {$runs >= $limit} {
            error "level search: no bracket of $target% THD in $runs runs ([join [lmap point $points {format {%.4g mVpp %.4g%%} {*}[lrange $point 0 1]}] {, }])"
        } elseif {$above eq {}} {
            set level [Extrapolate [lrange $below end-1 end] [expr {1.2 * $target}]]
            set level [expr {min(max($level, 1.1 * [lindex $below end 0]), 4.0 * [lindex $below end 0])}]
            if {$level > $ceiling} {
                if {[lindex $below end 0] >= $ceiling} {
                    error "level search: THD is [lindex $below end 1]% at the largest level, $ceiling mVpp"
                }
                set level $ceiling
            }
        } else {
            set level [Extrapolate [lreverse [lrange $above 0 1]] [expr {$target / 1.2}]]
            set level [expr {max(min($level, [lindex $above 0 0] / 1.1), [lindex $above 0 0] / 4.0)}]
        }

        set result [uplevel #0 [linsert $command end $level]]
        incr runs
        lappend points [list $level {*}$result]
    }
}

# y at x on the line through (x1, y1) and (x2, y2) in log-log
proc thd::LogLog {x1 y1 x2 y2 x} {
    if {$x1 == $x2} {
        return $y1
    }
    set weight [expr {log($x / $x1) / log($x2 / $x1)}]
    return [expr {exp(log($y1) + $weight * (log($y2) - log($y1)))}]
}

# Level for THD aim from the last of the two points, the one nearest the target, with the
# exponent held to 1 to 4 so that a flat or noisy pair does not throw the next run far out.
# One point alone takes the cubic term's exponent of 2.
proc thd::Extrapolate {pair aim} {
    lassign [lindex $pair end] level thd
    set exponent 2.0
    if {[llength $pair] == 2} {
        lassign [lindex $pair 0] other otherThd
        if {$other != $level && $otherThd != $thd} {
            set exponent [expr {log($thd / $otherThd) / log($level / $other)}]
        }
        set exponent [expr {min(max($exponent, 1.0), 4.0)}]
    }
    return [expr {$level * pow($aim / $thd, 1.0 / $exponent)}]
}

# NOISE
# Share in % of the output noise power that the kit's poly resistors make, from the device
# list that ngspice prints for a noise run with a summary, and the count of their parts
# (body and heads) in the list. Each part is an rms voltage.
proc thd::poly_share {text total} {
    set power 0.0
    set parts 0
    foreach {line value} [regexp -all -inline -line {^\s*onoise_total_r\.\S*\.r(?:body|head)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value] || $value != $value} {
            error "poly share: $line"
        }
        set power [expr {$power + $value * $value}]
        incr parts
    }
    if {$total <= 0} {
        error "poly share: output noise of $total V"
    }
    return [list [expr {100.0 * $power / ($total * $total)}] $parts]
}

# Dynamic range in dB of a sine of swing mVpp over a noise of rms volts
proc thd::dynamic_range {swing noise} {
    if {$swing <= 0 || $noise <= 0} {
        error "dynamic range: swing $swing mVpp, noise $noise V"
    }
    return [expr {20.0 * log10($swing / 1e3 / (2.0 * sqrt(2.0)) / $noise)}]
}

# GAINS
# Lowpass at 1 MHz, bandpass at its peak and highpass at 200 MHz or the sweep's top, in dB,
# from the responses {hlp hbp hhp}. Returns {lp bp hp hp_frequency}.
proc thd::gains {freq vectors} {
    lassign $vectors low band high
    set top [expr {min(200e6, [lindex $freq end])}]
    return [list [lindex [measure::at_frequency $freq $low 1e6] 0] [lindex [measure::bandpass $freq $band] 2] \
        [lindex [measure::at_frequency $freq $high $top] 0] $top]
}

# The tests load the procedures above without running the bench.
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

set dir [bench::dir]
bench::warm_start
set code [common::trim]

# DISTORTION
# The last 2 MHz period is analysed, after 1.5 us of settling (the filter settles in about
# 50 ns). A quarter of the differential peak-to-peak level is the peak on each side. The
# swing is the lowpass output's peak-to-peak over that period. The levels are read at the
# transient's first point, its own operating point.
proc thd::run {name level} {
    set peak [format %.6g [expr {$level / 4.0}]]
    set inputs "
vinp inps vcm dc 0 sin(0 ${peak}m 2meg)
vinn inns vcm dc 0 sin(0 -${peak}m 2meg)
rinp inps inp 1k
rinn inns inn 1k
"
    set body "[bench::fixture $inputs][bench::code_sources $::code][bench::top]"
    append body ".tran 1n 2u\n"
    set control {
save v(lpp) v(lpn)
run
let lpd = v(lpp) - v(lpn)
meas tran swing pp lpd from=1.5u to=2u
fourier 2meg lpd
}
    set title [format "situtune lowpass distortion at 2 MHz, %.4g mVpp" $level]
    set log [bench::ngspice [bench::deck $name $title $body $control 0 "" 2]]
    return [list [measure::thd $log lpd] [expr {[bench::value $log swing] * 1e3}]]
}

lassign [thd::run thd 100] thd_pct swing_100

set thd::count 0
proc thd::level_run {level} {
    variable count
    incr count
    return [run thd_level_$count $level]
}
lassign [thd::level_search thd::level_run $thd::target [list [list 100.0 $thd_pct $swing_100]] \
    $thd::runs $thd::tolerance $thd::ceiling] level swing runs

# RESPONSES AND NOISE
# One deck without KLU, which breaks .noise. The fixture's 1 kOhm per side stands for the
# host's driver and adds its own noise. The poly resistors' part of the lowpass noise is
# summed from the run's device list, because a kit model whose resistors are noiseless in
# ngspice would otherwise pass unseen.
set response [file join $dir response.ac]
set shares [file join $dir noise_lp_shares.txt]
set body "[bench::precise][bench::fixture][bench::code_sources $code][bench::top]"
set control "ac dec 100 1meg 200meg
let hlp = (v(lpp)-v(lpn))/(v(inp)-v(inn))
let hbp = (v(bpp)-v(bpn))/(v(inp)-v(inn))
let hhp = (v(hpp)-v(hpn))/(v(inp)-v(inn))
wrdata $response hlp hbp hhp
noise v(lpp,lpn) vinp dec 20 10k 40meg 1
let noise_lp = onoise_total
print noise_lp
print all > $shares
noise v(bpp,bpn) vinp dec 20 10k 40meg
let noise_bp = onoise_total
print noise_bp
noise v(hpp,hpn) vinp dec 20 10k 40meg
let noise_hp = onoise_total
print noise_hp
"
set log [bench::ngspice [bench::deck noise "situtune responses and output noise at code $code" $body $control 0 "" 1 0]]
lassign [measure::read_ac $response 3] freq vectors
if {[lindex $freq 0] > 1.001e6 || [lindex $freq end] < 0.999 * 200e6} {
    error "thd: the responses span [lindex $freq 0] to [lindex $freq end] Hz"
}

lassign [thd::gains $freq $vectors] gain_lp gain_bp gain_hp

set noise {}
foreach output {lp bp hp} {
    set value [bench::value $log noise_$output]
    if {$value <= 0} {
        error "thd: $output output noise is $value V"
    }
    dict set noise $output $value
}

set noise_lp [dict get $noise lp]
set channel [open $shares]
set text [read $channel]
close $channel
lassign [thd::poly_share $text $noise_lp] poly parts
if {$parts == 0 || $poly <= 0} {
    error "thd: the poly resistors add no noise to the lowpass output ($parts parts listed in $shares)"
}
set dr_db [thd::dynamic_range $swing $noise_lp]

bench::figure code $code %d
bench::figure vcm_v [bench::value $log level_vcm]
bench::figure thd_pct $thd_pct
bench::figure noise_lp_uv [expr {$noise_lp * 1e6}]
bench::figure noise_bp_uv [expr {[dict get $noise bp] * 1e6}]
bench::figure noise_hp_uv [expr {[dict get $noise hp] * 1e6}]
bench::figure noise_lp_poly_pct $poly
bench::figure in_thd1_mvpp $level
bench::figure lp_thd1_mvpp $swing
bench::figure dr_db $dr_db
bench::figure gain_lp_db $gain_lp
bench::figure gain_bp_db $gain_bp
bench::figure gain_hp_db $gain_hp
bench::figure level_runs $runs %d
bench::cpu thd
