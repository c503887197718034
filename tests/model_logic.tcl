#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl measure.tcl]
source [file join $root tcl model_logic.tcl]
source [file join $root tests harness.tcl]

# COUNT WINDOWS
# osc has an edge halfway between samples, and win a window from 2.75 to 5.25 samples, then
# from 10.75 to 19.25.
# In the file, a square osc with an edge every 10 ns (at 5, 15, 25 ns ...) and two windows, from 37.5 to
# 97.5 ns and from 137.5 to 167.5 ns: 6 edges, then 3.
equal "windows from a file" [model_logic::windows [case model_logic_windows.txt] 0.9] {6 3}

set time {}
set osc {}
set win {}
for {set i 0} {$i <= 40} {incr i} {
    lappend time [expr {$i * 1e-9}]
    lappend osc [expr {$i % 2 ? 1.8 : 0.0}]
    lappend win [expr {($i > 2 && $i < 6) || ($i > 10 && $i < 20) ? 1.2 : 0.0}]
}
equal "short window, then a long one" [model_logic::count_windows $time $win $osc 0.9] {2 8}
set reversed [lmap value $win {expr {1.2 - $value}}]
raises "windows that start closing" "*do not alternate*" {
    model_logic::count_windows $time $reversed $osc 0.9
}
raises "window open at the end" "*still open*" {
    model_logic::count_windows $time [lreplace $win end-2 end 1.2 1.2 1.2] $osc 0.9
}
raises "missing waveform" "*missing*" {
    model_logic::windows [case no_such_wave.txt] 0.9
}
raises "garbled waveform" "*garbled*" {
    model_logic::windows [case garbled.txt] 0.9
}

# DECISIONS
# A full search of the fitted model that ended on code 13, the last window at the target
set counts {283 251 225 207 217 222 219}
equal "agreeing decisions" [model_logic::decisions $counts 13 0 219 6] {}
equal "a count at the target keeps its bit" \
    [llength [model_logic::decisions $counts 12 0 219 6]] 1
equal "a bit kept over the target" \
    [llength [model_logic::decisions $counts 77 0 219 6]] 1
equal "err without a cause" [llength [model_logic::decisions $counts 13 1 219 6]] 1
equal "err from a window under half the target" \
    [model_logic::decisions {283 251 225 108 217 222 219} 13 1 219 6] {}
equal "err missing for a window under half" \
    [llength [model_logic::decisions {283 251 225 108 217 222 219} 13 0 219 6]] 1
equal "a window at half the target sets no err" \
    [model_logic::decisions {283 251 225 109 217 222 219} 13 0 219 6] {}
equal "err at the top end" [model_logic::decisions {200 200 200 200 200 200 200} 127 1 219 6] {}
equal "err at the bottom end" [model_logic::decisions {300 300 300 300 300 300 300} 0 1 219 6] {}
equal "warm start kept" [model_logic::decisions {218} 41 0 219 0] {}
equal "warm start cleared" [model_logic::decisions {220} 40 0 219 0] {}
raises "seven windows for a warm start" "*7 windows for 1 decisions*" {
    model_logic::decisions $counts 13 0 219 0
}

# SEARCH
# count = 150 + code keeps every code up to 69.
set plan [model_logic::search {apply {code {expr {150 + $code}}}} 219]
equal "search on a rising count: code" [dict get $plan code] 69
equal "search on a rising count: err" [dict get $plan err] 0
equal "search on a rising count: trials" [lmap pair [dict get $plan trials] {lindex $pair 0}] \
    {64 96 80 72 68 70 69}
set plan [model_logic::search {apply {code {return 200}}} 219]
equal "search on a count under the target: code" [dict get $plan code] 127
equal "search on a count under the target: err" [dict get $plan err] 1
equal "search on a count over the target" \
    [dict get [model_logic::search {apply {code {return 300}}} 219] code] 0
equal "search ending at 0 sets err" [dict get [model_logic::search {apply {code {return 300}}} 219] err] 1
equal "stopped oscillation" [dict get [model_logic::search {apply {code {return 0}}} 219] code] 127
set plan [model_logic::search {apply {code {expr {$code < 100 ? 108.9 : 230}}}} 219]
equal "window under half at a trial: code" [dict get $plan code] 99
equal "window under half at a trial: err" [dict get $plan err] 1
set plan [model_logic::search {apply {code {expr {$code < 100 ? 109 : 230}}}} 219]
equal "window at half: err" [dict get $plan err] 0
set plan [model_logic::search {apply {code {expr {150 + $code}}}} 219 1 68]
equal "warm start from 68: trial" [dict get $plan trials] {{69 219}}
equal "warm start from 68: code" [dict get $plan code] 69
equal "warm start from 70" [dict get [model_logic::search {apply {code {expr {150 + $code}}}} 219 1 70] code] 70
raises "search on a count that is not a number" "*gave*" {
    model_logic::search {apply {code {return nan}}} 219 1 10
}

# HOST INPUTS
equal "host input: source, 50 Ohm and the buffer on the pin" \
    [model_logic::host_input en [model_logic::rise_at 0.4u] vss] \
    "ven_host en_host 0 pulse(0 {vdd} 0.4u 1n 1n 1 2)\nren_host en_host en_buffer 50\nxen_buffer en_buffer vss vss host host en sky130_fd_sc_hd__buf_2\n"
equal "host clock: 20 MHz with 1 ns edges" [model_logic::clock] "pulse(0 {vdd} 100n 1n 1n 24n 50n)"
raises "host input from a level" "*not a pulse*" {
    model_logic::host_input en {vdd} vss
}
raises "host input with a bad pin name" "*bad pin name*" {
    model_logic::host_input {en x} [model_logic::clock] vss
}
raises "calibration with host neither 0 nor 1" "*not 0 or 1*" {
    model_logic::calibrate {} {host 2}
}

# MODEL CARD
equal "model card" [model_logic::instance {c_bp 1.1e-12 k_osc 0.9} 1.8] \
    "n1 vin hp bp lp d osc c0 c1 c2 c3 c4 c5 c6 cal kick biquad\n.model biquad situtune_biquad c_bp=1.1e-12 k_osc=0.9 vdd=1.8\n"
raises "parameter that is not a number" "*not a number*" {
    model_logic::instance {c_bp 1.1p} 1.8
}
raises "model supply off the deck's" "*not the supply*" {
    model_logic::instance {vdd 1.62} 1.8
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
