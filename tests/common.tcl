#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) [file join $root build no_pdk]
}
source [file join $root tcl bench.tcl]
source [file join $root tcl measure.tcl]
source [file join $root benches common.tcl]
source [file join $root tests harness.tcl]

set channel [open [case osc_search.txt]]
set search [read $channel]
close $channel

# SEARCH COUNTS
# The log's seven trials end on code 40 at a target of 223 (40 counts 222.6, 41 counts 227.1).
# The reader stands for each trial's waveform, offset from the deck's count by a set amount.
proc offset_reader {log offsets trial} {
    set count [bench::value $log trial_$trial]
    if {[dict exists $offsets $trial]} {
        return [expr {$count + [dict get $offsets $trial]}]
    }
    return $count
}

lassign [common::osc_counts $search 223 [list offset_reader $search {}]] code counts
equal "search counts: code" $code 40
equal "search counts: trials" [dict keys $counts] {64 32 48 40 44 42 41}
equal "search counts: a count" [dict get $counts 48] 255.7
lassign [common::osc_counts $search 223 [list offset_reader $search {64 0.9 41 -0.9}]] code counts
equal "search counts: waveforms 0.9 off both ways" $code 40
raises "search counts: a waveform 1.1 above" "*counted 255.7 at code 48, its waveform 256.8*" {
    common::osc_counts $search 223 [list offset_reader $search {48 1.1}]
}
raises "search counts: a waveform 1.1 below" "*counted 227.1 at code 41, its waveform 226.0*" {
    common::osc_counts $search 223 [list offset_reader $search {41 -1.1}]
}
raises "search counts: a target that keeps 41" "*deck ended on 40, its counts on 41*" {
    common::osc_counts $search 228 [list offset_reader $search {}]
}
raises "search counts: a deck code off the counts" "*deck ended on 41, its counts on 40*" {
    set changed [string map {"osc_code = 40" "osc_code = 41"} $search]
    common::osc_counts $changed 223 [list offset_reader $changed {}]
}
raises "search counts: six trials" "*6 trials in the log instead of 7*" {
    set changed [regsub -line {^trial_41 = .*\n} $search ""]
    common::osc_counts $changed 223 [list offset_reader $changed {}]
}
raises "search counts: eight trials" "*8 trials in the log instead of 7*" {
    set changed [string map {"osc_code = 40" "trial_41 = 227.1\nosc_code = 40"} $search]
    common::osc_counts $changed 223 [list offset_reader $changed {}]
}
raises "search counts: a trial repeated" "*repeated trial line 'trial_64 = 321.2'*" {
    set changed [regsub -line {^trial_41 = .*$} $search "trial_64 = 321.2"]
    common::osc_counts $changed 223 [list offset_reader $changed {}]
}
raises "search counts: a garbled count" "*trial_48 in the search log is not a number (255.7.1)*" {
    set changed [string map {"trial_48 = 255.7" "trial_48 = 255.7.1"} $search]
    common::osc_counts $changed 223 [list offset_reader $search {}]
}
raises "search counts: nan" "*trial_44 in the search log is not a number (nan)*" {
    set changed [string map {"trial_44 = 239.4" "trial_44 = nan"} $search]
    common::osc_counts $changed 223 [list offset_reader $search {}]
}
raises "search counts: a garbled trial code" "*garbled or repeated trial line 'trial_4x = 239.4'*" {
    set changed [string map {"trial_44 = 239.4" "trial_4x = 239.4"} $search]
    common::osc_counts $changed 223 [list offset_reader $search {}]
}
raises "search counts: no final code" "*no value of osc_code*" {
    set changed [string map {"osc_code = 40" ""} $search]
    common::osc_counts $changed 223 [list offset_reader $changed {}]
}

# WAVEFORM COUNTS
# A 20 MHz square wave has 20 edges from 0.9 to 1.4 us, 256 in a 6.4 us window. The reader
# finds a trial's waveform by its name, here the case's.
near "waveform count: 20 MHz square" [common::WaveCount [case square] 0.9 20meg.txt] 256.0 1e-6
raises "waveform count: no waveform" "*missing*" {
    common::WaveCount [case square] 0.9 64
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
