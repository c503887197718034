#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]
source [file join $root benches model_fit.tcl]

# GM LAW
# Three points of a known law give its parameters back, and a fourth agrees with it.
set law {7e-6 120.0 2.3e3}
set points {}
foreach units {14.5 78.5 141.5} {
    lappend points $units [model_fit::GmAt {*}$law $units]
}
lassign [model_fit::GmLaw {*}$points] g_unit n_spec rs
near "gm law: g_unit" $g_unit 7e-6 7e-9
near "gm law: n_spec" $n_spec 120.0 0.5
near "gm law: rs" $rs 2.3e3 3.0
near "gm law: a point between" [model_fit::GmAt $g_unit $n_spec $rs 38.5] [model_fit::GmAt {*}$law 38.5] 1e-9

# gm that falls with the tail current is no degenerated pair.
raises "gm law: falling gm" "*n_spec*" {
    model_fit::GmLaw 14.5 2e-4 78.5 1e-4 141.5 5e-5
}

# SINGLE POLE
set omega [expr {2 * acos(-1) * 20e6}]
set omega_low [expr {2 * acos(-1) * 1e6}]
proc pole {tau frequency sign} {
    set w [expr {2 * acos(-1) * $frequency}]
    set d [expr {1 + pow($w * $tau, 2)}]
    return [list [expr {$sign / $d}] [expr {-$sign * $w * $tau / $d}]]
}
near "lag of 1 ns" [model_fit::Lag [pole 1e-9 1e6 1] [pole 1e-9 20e6 1] $omega_low $omega] 1e-9 0.01e-9
near "lag of 1 ns, inverted" [model_fit::Lag [pole 1e-9 1e6 -1] [pole 1e-9 20e6 -1] $omega_low $omega] 1e-9 0.01e-9
near "lag of 0.3 ns" [model_fit::Lag [pole 0.3e-9 1e6 1] [pole 0.3e-9 20e6 1] $omega_low $omega] 0.3e-9 0.01e-9
raises "lead is no pole" "*no single pole*" {
    model_fit::Lag [pole 1e-9 20e6 1] [pole 1e-9 1e6 1] $omega_low $omega
}

# PAIR LIMIT AND LIMITER THRESHOLD
# A ramp from 0 down to -0.4 V over 0.2 us, then up to 0.4 V by 1.2 us, into
# 2.5 x 0.1 tanh(x / 0.1), and a limiter that switches at 12 mV on its input (a tenth).
set time {}
set input {}
set shadow {}
set limiter {}
for {set i 0} {$i <= 1200} {incr i} {
    set t [expr {$i * 1e-9}]
    set x [expr {$t < 0.2e-6 ? -0.4 * $t / 0.2e-6 : -0.4 + 0.8 * ($t - 0.2e-6) / 1e-6}]
    lappend time $t
    lappend input $x
    lappend shadow [expr {2.5 * 0.1 * tanh($x / 0.1)}]
    lappend limiter [expr {$x * 0.1 > 1.2e-3 ? 1.8 : 0.0}]
}
near "pair limit" [model_fit::Limit $time $input $shadow] [expr {0.1 * tanh(4.0)}] 0.001
# The step is found to within one sample of the ramp (0.08 mV at the limiter's input).
near "limiter threshold" [model_fit::Threshold $time $input $limiter 0.9] 1.2e-3 0.08e-3
set flat [lrepeat [llength $time] 0.0]
raises "flat pair" "*slope*" {
    model_fit::Limit $time $input $flat
}
raises "limiter that never switches" "*does not cross*" {
    model_fit::Threshold $time $input $flat 0.9
}
raises "short ramp" "*points*" {
    model_fit::Limit [lrange $time 0 100] [lrange $input 0 100] [lrange $shadow 0 100]
}

# CAPACITANCE VALUES
near "farads, femto" [model_fit::Farads 10f] 1e-14 1e-20
near "farads, pico" [model_fit::Farads 1.5p] 1.5e-12 1e-18
raises "farads, garbled" "*not understood*" {
    model_fit::Farads 10x
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
