#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) [file join $root build no_pdk]
}
source [file join $root tcl bench.tcl]
source [file join $root tests harness.tcl]

# ANALYSES OF A LOG
# ngspice's own wording of a fall-back, as in a cal_gain log at ss_cold.
set log {Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1
analysis_plot = ac1
analysis_state = 1
level_plot = op1
No. of Data Rows : 1
analysis_plot = ac2
analysis_state = 2
Note: Transient op started
Note: Transient op finished successfully
analysis_plot = tran1
}
set found [bench::analyses $log]
equal "analyses: plots" [lmap analysis $found {dict get $analysis plot}] {ac1 ac2 tran1}
equal "analyses: kinds" [lmap analysis $found {dict get $analysis kind}] {ac ac tran}
equal "analyses: fell back" [lmap analysis $found {dict get $analysis fell}] {1 0 1}
equal "analyses: states" [lmap analysis $found {dict get $analysis state}] {1 2 {}}

set tagged {state_begin = 0
analysis_plot = ac1
analysis_state = 1
state_end = 0
state_begin = 69
Note: Transient op started
analysis_plot = ac2
analysis_state = 2
state_end = 69
analysis_plot = op3
}
equal "analyses: tags" [lmap analysis [bench::analyses $tagged] {dict get $analysis tag}] {0 69 {}}
equal "analyses: a tagged fall-back" [lmap analysis [bench::analyses $tagged] {dict get $analysis fell}] {0 1 0}

raises "analyses: fall-back after the last analysis" "*after the last analysis*" {
    bench::analyses "analysis_plot = ac1\nNote: Transient op started\n"
}
raises "analyses: plot without a kind" "*no kind*" {
    bench::analyses "analysis_plot = 12\n"
}
raises "analyses: state before any analysis" "*before any analysis*" {
    bench::analyses "analysis_state = 1\n"
}

# NODESETS
# wrnodev's own format, kit-cell nodes (a_27_47#) included
set state {* Intermediate Transient Solution
* Circuit: * situtune calibration-mode shadow gain at codes 0
* Recorded at simulation time: 0
.ic v(bpn) = 1.0204250935
.ic v(xdut.xdrv0.a_27_47#) = 1.62
.ic v(3) = 4.988129e-01
}
equal "nodesets: every node" [bench::nodesets $state] \
    [list ".nodeset v(bpn)=1.0204250935" ".nodeset v(xdut.xdrv0.a_27_47#)=1.62" ".nodeset v(3)=4.988129e-01"]
raises "nodesets: garbled value" "*not a number*" {
    bench::nodesets ".ic v(bpn) = 1.02x\n"
}
raises "nodesets: no nodes" "*no node voltages*" {
    bench::nodesets "* Intermediate Transient Solution\n"
}

# SPLICE
# State 69 fell back twice (a search trial and a listed code); both parts take the rerun's.
set text {header
state_begin = 0
analysis_plot = ac1
gain_0 = 2.48
level_plot = op1
state_end = 0
state_begin = 69
analysis_plot = ac2
gain_69 = 9.99
level_plot = op2
state_end = 69
state_begin = 69
analysis_plot = ac3
gain_69 = 9.99
level_plot = op3
state_end = 69
search_code = 69
}
set rerun {Circuit: rerun
state_begin = 69
analysis_plot = ac1
gain_69 = 2.47
level_plot = op1
state_end = 69
}
set spliced [bench::Splice $text 69 $rerun]
equal "splice: kept state" [bench::value $spliced gain_0] 2.48
equal "splice: solved state" [bench::value $spliced gain_69] 2.47
equal "splice: old values gone" [regexp {9\.99} $spliced] 0
equal "splice: plots stay distinct" [lmap {line plot} [regexp -all -inline -line {^analysis_plot = (\S+)$} $spliced] {set plot}] \
    {ac1 newton_69_0_ac1 newton_69_1_ac1}
equal "splice: text after the states" [regexp -line {^search_code = 69$} $spliced] 1
equal "splice: text before the states" [string range $spliced 0 5] header
raises "splice: rerun without the state" "*marked it 0 times*" {
    bench::Splice $text 69 "analysis_plot = ac1\n"
}
raises "splice: state not in the log" "*no part of state 127*" {
    bench::Splice $text 127 "state_begin = 127\nstate_end = 127\n"
}

# MARKED ANALYSES
# An op writes its state at once; an ac run solves its own again in a state run.
set marked [bench::mark_analyses "op\nac lin 1 20meg 20meg\ntran 1n 1u\n" "" /tmp/deck_state]
equal "marks: op writes its state" [regexp -line {^op\necho "analysis_plot = \$curplot"\nwrnodev deck_state_\$&analysis_count$} $marked] 1
equal "marks: ac has a state run" [regexp -line {^if analysis_count = state_wanted\nop\nwrnodev deck_state_\$&analysis_count\nquit\nend\nac lin} $marked] 1
equal "marks: the deck moves into the state's folder" [regexp -line {^cd /tmp$} $marked] 1
raises "marks: a state name with capitals" "*capitals*" {
    bench::mark_analyses "op\n" "" /tmp/Deck_state
}
equal "marks: two numbered, none for the transient" [regexp -all -line {^let analysis_count = analysis_count \+ 1$} $marked] 2
equal "marks: every analysis names its plot" [regexp -all -line {^echo "analysis_plot} $marked] 3
set marked [bench::mark_analyses "run\n" ".tran 1n 1u\n" /tmp/deck_state]
equal "marks: run of a transient" [regexp -all -line {wrnodev} $marked] 0
set marked [bench::mark_analyses "run\n" ".options klu\n.op\n" /tmp/deck_state]
equal "marks: run of an operating point" [regexp -all -line {^wrnodev} $marked] 1
set marked [bench::mark_analyses "ac lin 1 1k 1k\n"]
equal "marks: no state without a name" [regexp -all {wrnodev|analysis_count} $marked] 0

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
