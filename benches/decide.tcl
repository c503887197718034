namespace eval decide {
    variable band 1.0   ;# counts either side of the target where both answers are right
}

# The logic's decision on the trial bit against the transistors' settled count at the
# trial code. The bit is kept when the count is not above the target, so below the band it
# must be kept and above it cleared. Returns the margin in counts and 1 when the decision
# is right.
proc decide::judge {settled target kept} {
    variable band
    foreach {name value} [list settled $settled target $target] {
        if {![string is double -strict $value] || $value != $value} {
            error "decide: the $name count is not a number ($value)"
        }
    }
    if {$kept ni {0 1}} {
        error "decide: the logic's bit is '$kept', not 0 or 1"
    }
    set margin [expr {double($settled) - $target}]
    if {abs($margin) <= $band} {
        return [list $margin 1]
    }
    return [list $margin [expr {$kept == ($margin < 0)}]]
}

# The tests load the procedures above without running the bench.
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]
source [file join $here model_fit.tcl]
source [file join $here .. tcl model_logic.tcl]

set dir [bench::dir]
bench::warm_start
set fit [model_fit::parameters]
set p [dict get $fit parameters]

# MODEL CALIBRATION
# The model's code comes from a whole calibration of the model with the logic.
set parameters [dict filter $p script {name value} {
    expr {$name ne "gm" && ![string match gm_law_error_* $name]}
}]
set start [dict get [model_logic::calibrate $parameters] code]
set target [common::logic_target]

# WARM START
# Reset is released at 0.1 us and en rises at 0.2 us with warm high, so the logic loads
# code_in, sets bit 0 and runs the start, one settle, one window and the restore: done is
# due 9.85 us after en.
set stimulus "[model_logic::host_supply][model_logic::host_input clk [model_logic::clock] vss]"
append stimulus [model_logic::host_input rst_n [model_logic::rise_at 0.1u] vss]
append stimulus [model_logic::host_input en [model_logic::rise_at 0.2u] vss]
append stimulus "vwarm warm 0 {vdd}\n"
for {set bit 0} {$bit < 7} {incr bit} {
    append stimulus "vci$bit ci$bit 0 [expr {($start >> $bit) & 1 ? "{vdd}" : "0"}]\n"
}
append stimulus {xlogic clk rst_n en warm ci0 ci1 ci2 ci3 ci4 ci5 ci6 osc c0 c1 c2 c3 c4 c5 c6 done err win cal kick vdd vss situtune_logic
.tran 1n 10.2u
}
set wave [file join $dir decide.tran]
set control "save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(done) v(win) v(osc)
run
meas tran done_at when v(done)=0.9 rise=1
wrdata $wave v(win) v(osc)
"
for {set bit 0} {$bit < 7} {incr bit} {
    append control "meas tran level$bit find v(c$bit) at=10.15u\n"
}
set deck [bench::deck decide "situtune final decision from the model's code" \
    "[bench::fixture quiet][bench::top]$stimulus" $control 1 "" 2]
set log [bench::ngspice $deck]
set vdd [bench::vdd]
set half [expr {$vdd / 2}]
bench::value $log done_at
set code 0
for {set bit 0} {$bit < 7} {incr bit} {
    if {[bench::value $log level$bit] > $half} {
        incr code [expr {1 << $bit}]
    }
}

# THE LOGIC'S WINDOW
lassign [measure::read_tran $wave 2] time vectors
lassign $vectors win osc
set edges [measure::crossings $time $win $half]
if {[llength $edges] != 2 || [lindex $edges 0 1] != 1 || [lindex $edges 1 1] != -1} {
    error "decide: [llength $edges] edges of win instead of one window"
}
set count [measure::count_edges $time $osc $half [lindex $edges 0 0] [lindex $edges 1 0]]

# SETTLED COUNT
# The count that a 128-cycle window of a settled oscillation at the trial code holds, from
# the fit's own calibration-mode run at that code or else one such run.
set trial [expr {$start | 1}]
if {($code >> 1) != ($start >> 1)} {
    error "decide: the logic ended on code $code from the warm start at $start"
}
set counts [dict get $fit transistor_counts]
if {[dict exists $counts $trial]} {
    set settled [dict get $counts $trial]
    set settled_runs 0
} else {
    set settled [model_fit::transistor_count $trial]
    set settled_runs 1
}

# JUDGEMENT
# The window count can differ from the settled one by an edge or two, because the window
# opens on an oscillation still settling, so the logic's bit is judged against the settled
# count.
lassign [decide::judge $settled $target [expr {$code & 1}]] margin bit_ok

# The transistors' crossing, from the settled count at the trial code and the model's count
# step there: the code at which the count passes the target. A start more than a code from
# it would make the decision trivially right, so the bench fails there. The final code that
# a search on the transistors would end on is printed beside it. A 2 ns step counted one
# edge fewer than 1 ns at tt, so the run keeps the whole bench's 1 ns.
set step [expr {[dict get $fit model_count] * [dict get $fit step_pct] / 100.0}]
if {[dict get $fit fit_code] != $trial} {
    set here_count [model_fit::model_count $p $trial]
    set next [model_fit::model_count $p [expr {$trial < 127 ? $trial + 1 : $trial - 1}]]
    set step [expr {abs($next - $here_count)}]
}
set crossing [expr {$trial + ($target + 0.5 - $settled) / $step}]
set transistor_code [expr {max(0, min(127, int(floor($crossing))))}]
bench::figure start_code $start %d
bench::figure trial_code $trial %d
bench::figure code $code %d
bench::figure count $count %d
bench::figure distance_counts [expr {$count - $target}] %d
bench::figure settled_count $settled
bench::figure margin_counts $margin
bench::figure settled_runs $settled_runs %d
bench::figure count_step $step
bench::figure crossing_code $crossing
bench::figure transistor_code $transistor_code %d
bench::figure start_from_crossing [expr {$start - $crossing}]
bench::figure k_osc [dict get $p k_osc]
if {abs($start - $crossing) > 1} {
    error "decide: the model's code $start is [format %.2f [expr {abs($start - $crossing)}]] codes from the transistors' crossing at [format %.2f $crossing]"
}
bench::figure bit_ok $bit_ok %d
bench::cpu decide
