set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]

set dir [bench::dir]
set bench::warm [bench::warm_start 64]

# SEQUENCE
# cal rises at 0.6 us with a two-cycle kick, as at enable. Each step comes with the logic's
# one-cycle kick, and its window opens 16 reference cycles (0.8 us) later. The code is then
# held at 64 again before the step up.
set cycle 50e-9
set settle [expr {16 * $cycle}]
set window [expr {128 * $cycle}]
set down 3.0e-6
set back 7.0e-6
set up 9.4e-6
set stop 13.4e-6
set steps [list down $down 32 up $up 96]

# Levels from time 0, each change taking 1 ns
proc pwl {first changes} {
    set level [expr {$first ? "{vdd}" : "0"}]
    set text "pwl(0 $level"
    foreach t $changes {
        append text " [format %.4gu [expr {$t * 1e6}]] $level"
        set level [expr {$level eq "0" ? "{vdd}" : "0"}]
        append text " [format %.4gu [expr {$t * 1e6 + 0.001}]] $level"
    }
    return "$text)"
}

set sources ""
for {set bit 0} {$bit < 5} {incr bit} {
    append sources "vcode$bit c$bit 0 0\n"
}
append sources "vcode5 c5 0 [pwl 0 [list $down $back $up]]\n"
append sources "vcode6 c6 0 [pwl 1 [list $down $back]]\n"
append sources "vcal cal 0 [pwl 0 0.6e-6]\n"
set kicks {0.6e-6 0.7e-6}
foreach t [list $down $back $up] {
    lappend kicks $t [expr {$t + $cycle}]
}
append sources "vkick kick 0 [pwl 0 $kicks]\n"

set body "[bench::fixture quiet]$sources[bench::top].tran 1n [format %.4gu [expr {$stop * 1e6}]]\n"
set wave [file join $dir step.tran]
set control "save v(osc)\nrun\nwrdata $wave v(osc)\n"
bench::ngspice [bench::deck step "situtune code steps in calibration mode" $body $control 0 "" 2]

# COUNT ERROR
# The settled rate is taken from 1.6 us after the window opens to 0.2 us before the next
# step or the end of the run. A rate that still drifts by half a count over a window leaves
# the error undecided.
lassign [measure::read_tran $wave 1] time vectors
set osc [lindex $vectors 0]
set threshold [expr {[bench::vdd] / 2}]
foreach {name at code} $steps {
    set open [expr {$at + $settle}]
    set settled [expr {$open + 1.6e-6}]
    set end [expr {($name eq "down" ? $back : $stop) - 0.2e-6}]
    lassign [measure::step_count_error $time $osc $threshold $open $settled $end $window] error drift rate
    if {abs($drift) > 0.5} {
        error "step: the oscillation at code $code still drifts by $drift counts a window"
    }
    bench::figure count_error_$name $error %.3f
    bench::figure drift_$name $drift %.3f
    bench::figure settled_count_$code [expr {$rate * $window}] %.1f
    bench::figure fosc_${code}_mhz [expr {$rate / 2e6}]
}
bench::cpu step
