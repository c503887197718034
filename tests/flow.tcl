#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]
source [file join $root benches flow.tcl]

# A run with 3 DRC errors, 2 antenna nets, 1 slew and 4 capacitance violators, and a
# negative setup slack.
set figures [flow::figures [case flow_run]]
equal "flow: violations" [dict get $figures violations] 10
near "flow: setup slack" [dict get $figures setup_ns] -0.512 1e-9
near "flow: hold slack" [dict get $figures hold_ns] 0.157 1e-9

# Broken copies of that run, each of which must fail
proc broken {name file search replace} {
    set work [file join [file normalize /tmp] situtune_flow_test_[pid]_$name]
    file delete -force $work
    file copy [case flow_run] $work
    set path [file join $work $file]
    if {$search eq ""} {
        file delete $path
    } else {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map [list $search $replace] $text]
        close $channel
    }
    return $work
}

set logs logs/sky130hd/situtune_cal/base
set reports reports/sky130hd/situtune_cal/base
foreach {name file search replace pattern} [list \
    drc_listing $reports/5_route_drc.rpt "violation type: Metal Spacing" "spacing" "*lists 2 violations*" \
    no_fast_corner $logs/6_report.log "-corner fast" "-corner typical" "*fast corner*" \
    no_drc_report $reports/5_route_drc.rpt "" "" "*missing*" \
    garbled_json $logs/6_report.json "\"finish__timing__hold__ws\": 0.157" "\"finish__timing__hold__ws\": 0.157," "*not JSON*" \
    no_hold $logs/6_report.json "finish__timing__hold__ws" "finish__timing__hold__tns" "*no finish__timing__hold__ws*" \
    no_cap_line $reports/6_finish.rpt "max cap violation count 4" "" "*max cap violation count*"] {
    set work [broken $name $file $search $replace]
    raises "flow: $name" $pattern {flow::figures $work}
    file delete -force $work
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
