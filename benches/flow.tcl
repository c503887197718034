package require json

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# REPORTS

proc flow::text {path} {
    if {![file readable $path]} {
        error "flow: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::metric {path name} {
    if {[catch {json::json2dict [text $path]} metrics]} {
        error "flow: $path is not JSON ($metrics)"
    }
    if {![dict exists $metrics $name]} {
        error "flow: no $name in $path"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value] || abs($value) >= 1e29} {
        error "flow: $name in $path is not a finite number ($value)"
    }
    return $value
}

proc flow::count {path pattern} {
    if {![regexp -line "^$pattern (\[0-9\]+)\\s*\$" [text $path] -> value]} {
        error "flow: no line '$pattern N' in $path"
    }
    return $value
}

# Figures of a finished run in work. The violations are the routing DRC errors left after
# detailed routing, the nets that break the antenna rule in the check after it, and the
# max-slew, max-capacitance and max-fanout violators of the final timing report. The
# kit's Liberty sets no fanout limit and the SDC none either, so that count stays zero.
proc flow::figures {work} {
    set logs [file join $work logs sky130hd situtune_cal base]
    set reports [file join $work reports sky130hd situtune_cal base]
    set route [file join $logs 5_2_route.json]
    set final [file join $logs 6_report.json]
    set drc [file join $reports 5_route_drc.rpt]
    set timing [file join $reports 6_finish.rpt]

    # The DRC listing must agree with the router's own count.
    set drc_errors [metric $route detailedroute__route__drc_errors]
    set listed [regexp -all -line {^\s*violation type:} [text $drc]]
    if {$listed != $drc_errors} {
        error "flow: $drc lists $listed violations, the router counted $drc_errors"
    }
    set antenna [metric $route detailedroute__antenna__violating__nets]

    set electrical 0
    foreach pattern {{max slew violation count} {max cap violation count} {max fanout violation count}} {
        incr electrical [count $timing $pattern]
    }

    # The worst slacks are over every corner that the final report loaded, so both must be there.
    set log [text [file join $logs 6_report.log]]
    foreach corner {slow fast} {
        if {![regexp -line "^read_liberty -corner $corner " $log]} {
            error "flow: the final report did not load the $corner corner"
        }
    }
    set setup [metric $final finish__timing__setup__ws]
    set hold [metric $final finish__timing__hold__ws]

    return [dict create violations [expr {int($drc_errors + $antenna) + $electrical}] setup_ns $setup hold_ns $hold]
}

# RUN

if {[info script] eq $::argv0} {
    source [file join $flow::root tcl bench.tcl]
    set dir [file normalize [bench::dir]]
    set work [file join $dir orfs]
    set log [file join $dir flow.log]
    file delete -force $work

    set start [bench::children_seconds]
    if {[catch {exec tclsh [file join $flow::root flow run.tcl] $work >& $log} message]} {
        error "flow: the flow failed ($message), see $log"
    }
    set seconds [expr {[bench::children_seconds] - $start}]

    set figures [flow::figures $work]
    bench::figure violations [dict get $figures violations] %d
    bench::figure setup_ns [dict get $figures setup_ns] %.3f
    bench::figure hold_ns [dict get $figures hold_ns] %.3f
    puts stderr [format "flow: %.1f s of flow CPU time" $seconds]
}
