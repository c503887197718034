set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]
source [file join $here .. tcl model_logic.tcl]

set target [common::logic_target]
set window 6.4e-6  ;# 128 cycles of the 20 MHz reference
set margin 1.5     ;# counts

# SWEEP MODEL
# Without the lags and the losses the loop's frequency is exactly proportional to gm/C, so
# one free-running run gives the count at every code. The tuning law is the model's own at
# its default values, set here in full because the bench computes it too. The limiter's
# threshold is set 5 mV off zero because at zero a stopped loop leaves osc at exactly
# vdd/2, the logic's threshold, where numerical noise toggles it.
set nominal {
    n0 14 g_unit 2.5e-6 n_spec 60 rs 2e3 c_bp 1.1e-12 c_lp 1.1e-12 g_bp 0 g_lp 0
    tau_f 0 tau_d 0 a_cal 2.4 k_osc 1 v_th 5e-3
}

proc scaled {scale {changes {}}} {
    set capacitance [expr {[dict get $::nominal c_bp] / $scale}]
    return [dict merge $::nominal [list c_bp $capacitance c_lp $capacitance] $changes]
}

# The model's calibration-mode gm at a code
proc gm {code} {
    dict with ::nominal {}
    set units [expr {double($n0 + $code)}]
    set g1 [expr {$g_unit * $units * 2 / (1 + sqrt(1 + 4 * $units / $n_spec))}]
    return [expr {$g1 / (1.0 + $g1 * $rs) * $k_osc}]
}

# REFERENCE RUN
# The integration's error grows with frequency (0.4% lower at 40 MHz than at 17 MHz), so
# the reference runs near the target count's frequency, at which every deciding window runs
# too. The linear estimate gm/(2 pi C) places it. A second run at another code checks the
# law that the bench computes.
set target_frequency [expr {$target / (2.0 * $window)}]

proc near_target {code} {
    return [expr {$::target_frequency * 2 * acos(-1) * [dict get $::nominal c_bp] / [gm $code]}]
}

set reference_code 30
set reference_scale [near_target $reference_code]
set reference [model_logic::oscillate [scaled $reference_scale] $reference_code reference 6e-6]
puts [format "reference: %.4f MHz at code %d, frequency scale %.5f" [expr {$reference / 1e6}] $reference_code $reference_scale]

proc count {scale code} {
    global reference reference_scale reference_code window
    return [expr {2.0 * $window * $reference * $scale / $reference_scale * [gm $code] / [gm $reference_code]}]
}

set check_code 100
set check_scale [near_target $check_code]
set check [expr {2.0 * $window * [model_logic::oscillate [scaled $check_scale] $check_code law 6e-6]}]
set expected [count $check_scale $check_code]
if {abs($check - $expected) > 0.1} {
    error [format "sweep: code %d counts %.3f, the gm law gives %.3f" $check_code $check $expected]
}

# The scale at which a code counts x
proc place {code x} {
    return [expr {$x / [count 1.0 $code]}]
}

# POINTS
# Each is {scale warm code_in stopped}. A tight pair stands 1.6 counts either side of the
# boundary between two codes. A midway point puts the target halfway, in ratio, between the
# counts of the final code and the next.
set points {}
set half [expr {$target / 2.0}]
foreach x [list 90 130 [expr {$target - 3}]] {
    lappend points [list [place 127 $x] 0 0 0]
}
lappend points {1.0 0 0 1}
lappend points [list [place 1 [expr {$target + 3}]] 0 0 0] [list [place 0 280] 0 0 0]
foreach boundary {0 3 7 15 23 28} {
    set next [expr {$boundary + 1}]
    lappend points [list [place $next [expr {$target + 1.6}]] 0 0 0]
    lappend points [list [place $next [expr {$target - 1.6}]] 0 0 0]
}
foreach code {2 5 10 12 13 20 26 31 32} {
    set middle [expr {$target / sqrt([count 1.0 $code] * [count 1.0 [expr {$code + 1}]])}]
    lappend points [list $middle 0 0 0]
}

# Warm starts decide bit 0 alone, so they reach the upper codes, where a full search can't
# hold the margin on both sides of a code step. Each count is set against the target or
# against half of it, so the points follow the target.
foreach {code_in x} [list \
    0 [expr {$target + 3}]  0 [expr {$target - 3}]  40 [expr {$target + 2}]  40 [expr {$target - 2}] \
    64 [expr {$half - 9.5}]  64 [expr {$half + 2.5}] \
    90 [expr {$target + 2}]  90 [expr {$target - 2}]  110 [expr {$target + 2}]  110 [expr {$target - 2}] \
    126 [expr {$target + 2}]  126 [expr {$target - 2}]] {
    lappend points [list [place [expr {$code_in | 1}] $x] 1 $code_in 0]
}

# EXPECTED CODES
# The count of edges in a window is only known to one count, so every trial that decides
# must count at least the margin away from the target and from half of it. A planned point
# that breaks this fails the bench.
set plans {}
foreach point $points {
    lassign $point scale warm code_in stopped
    if {$stopped} {
        set command {apply {code {return 0}}}
    } else {
        set command [list count $scale]
    }
    set plan [model_logic::search $command $target $warm $code_in]
    foreach trial [dict get $plan trials] {
        lassign $trial code x
        foreach threshold [list $target [expr {$target / 2}]] {
            if {!$stopped && abs($x - $threshold) < $margin} {
                error [format "sweep: scale %.5f counts %.2f at code %d, within %.1f of %d" \
                    $scale $x $code $margin $threshold]
            }
        }
    }
    lappend plans $plan
}

# RUNS
set errors 0
set index 0
foreach point $points plan $plans {
    incr index
    lassign $point scale warm code_in stopped
    # Ideal sources drive clk, rst_n and en here, because the host inputs' kit buffers
    # make each run about ten times longer and the search does not depend on them.
    set options [list name point$index warm $warm code_in $code_in stopped $stopped host 0]
    set changes [expr {$stopped ? {a_cal 1.5} : {}}]
    set note ""
    try {
        set result [model_logic::calibrate [scaled $scale $changes] $options]
    } trap MODEL_LOGIC {message details} {
        set result [lindex [dict get $details -errorcode] 2]
        set note " ([lindex [split [string map {"model_logic: " ""} $message] ";"] 0])"
    }
    set expected [list [dict get $plan code] [dict get $plan err]]
    set got [list [dict get $result code] [dict get $result err]]
    if {$expected ne $got || $note ne ""} {
        incr errors
        set verdict wrong
    } else {
        set verdict right
    }
    set start [expr {$warm ? "warm from $code_in" : "full"}]
    if {$stopped} {
        append start ", stopped (a_cal 1.5)"
    }
    puts [format "point %d: %s, frequency scale %.5f, expected code %d err %d, got code %d err %d, %s%s" \
        $index $start $scale {*}$expected {*}$got $verdict $note]
}

bench::figure points $index %d
bench::figure errors $errors %d
bench::cpu sweep
