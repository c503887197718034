#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) [file join $root build no_pdk]
}
set cases [file join $root tests cases]
source [file join $root tcl bench.tcl]
source [file join $root tests harness.tcl]

proc read_case {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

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

# LEVELS
# Each window at 1.8 V: vcm from 0.99 to 1.26 V, the common modes within 0.1 V of vcm, nbias
# and ntune from 0.3 V, the servo gate from 0.03 to 1.75 V.
set env(SIGNOFF_VDD) 1.8
set levels [read_case levels_two_sets.txt]

# The log with the value of level_name in set number index (0 or 1, end for the last) replaced
proc with_level {text name value {index 0}} {
    set places [regexp -all -indices -line -inline "^level_$name = \\S+$" $text]
    lassign [lindex $places $index] first last
    return [string replace $text $first $last "level_$name = $value"]
}

proc levels_pass {name text} {
    if {[catch {bench::check_levels $text case} message]} {
        fail $name $message
    } else {
        pass
    }
}

levels_pass "levels: the working state in two sets" $levels
raises "levels: vcm low" "*vcm at 0.985 V*" {
    bench::check_levels [with_level $levels vcm 0.985] case
}
raises "levels: vcm high" "*vcm at 1.265 V*" {
    bench::check_levels [with_level $levels vcm 1.265] case
}
set inside [with_level $levels vcm 1.255]
foreach name {hp_cm bp_cm lp_cm d_cm} {
    set inside [with_level $inside $name 1.2]
}
levels_pass "levels: vcm just inside the top" $inside
set bottom [with_level $levels vcm 0.995]
foreach name {hp_cm bp_cm lp_cm d_cm} {
    set bottom [with_level $bottom $name 1.05]
}
levels_pass "levels: vcm just inside the bottom" $bottom
set env(SIGNOFF_VDD) 1.62
raises "levels: vcm of 1.8 V at 1.62 V" "*vcm at 1.255 V*" {
    bench::check_levels $inside case
}
set env(SIGNOFF_VDD) 1.8
foreach name {hp_cm bp_cm lp_cm d_cm} {
    raises "levels: $name above vcm" "*$name at 1.21 V*" {
        bench::check_levels [with_level $levels $name 1.21] case
    }
    raises "levels: $name below vcm" "*$name at 0.99 V*" {
        bench::check_levels [with_level $levels $name 0.99] case
    }
    levels_pass "levels: $name 0.09 V off vcm" [with_level $levels $name 1.19]
}
foreach name {nbias ntune} {
    raises "levels: $name low" "*$name at 0.29 V*" {
        bench::check_levels [with_level $levels $name 0.29] case
    }
    levels_pass "levels: $name just above its floor" [with_level $levels $name 0.31]
}
raises "levels: servo gate on ground" "*servo gate at 0.02 V*" {
    bench::check_levels [with_level $levels servo 0.02] case
}
raises "levels: servo gate on the supply" "*servo gate at 1.76 V*" {
    bench::check_levels [with_level $levels servo 1.76] case
}
levels_pass "levels: servo gate just inside both rails" \
    [with_level [with_level $levels servo 0.04 0] servo 1.74 1]
raises "levels: the second set is checked too" "*ntune at 0.1 V*" {
    bench::check_levels [with_level $levels ntune 0.1 end] case
}
raises "levels: every fault named" "*nbias at 0.2 V, servo gate at 1.79 V*" {
    bench::check_levels [with_level [with_level $levels nbias 0.2] servo 1.79] case
}

raises "levels: a level missing" "*no value of level_servo*" {
    bench::check_levels [regsub -all -line {^level_servo = .*\n} $levels ""] case
}
raises "levels: a set short of one level" "*1 values of level_ntune and 2 of level_vcm*" {
    bench::check_levels [regsub -line {^level_ntune = .*\n} $levels ""] case
}
raises "levels: a plot name missing" "*1 plot names for 2 sets*" {
    bench::check_levels [regsub -line {^level_plot = .*\n} $levels ""] case
}
raises "levels: two sets from one plot" "*from one plot (op1, op1)*" {
    bench::check_levels [string map {"level_plot = op3" "level_plot = op1"} $levels] case
}
raises "levels: a garbled number" "*level_bp_cm in case is not a number (1.1.0)*" {
    bench::check_levels [with_level $levels bp_cm 1.1.0] case
}
raises "levels: nan" "*level_nbias in case is not a number (nan)*" {
    bench::check_levels [with_level $levels nbias nan end] case
}

# One set on its own, as check_levels hands it over
set working {vcm 1.1 nbias 0.62 ntune 0.7 hp_cm 1.1 bp_cm 1.1 lp_cm 1.1 d_cm 1.1 servo 0.85}
proc set_passes {name value} {
    if {[catch {bench::check_level_set $value case} message]} {
        fail $name $message
    } else {
        pass
    }
}
set_passes "level set: the working state" $working
set_passes "level set: in another order" {servo 0.85 d_cm 1.1 lp_cm 1.1 bp_cm 1.1 hp_cm 1.1 ntune 0.7 nbias 0.62 vcm 1.1}
raises "level set: two faults in the order of the checks" "*not the working state: lp_cm at 1.25 V, ntune at 0.25 V" {
    bench::check_level_set [dict merge $working {ntune 0.25 lp_cm 1.25}] case
}
raises "level set: a level missing" "*set of levels in case has no level_d_cm*" {
    bench::check_level_set [dict remove $working d_cm] case
}
raises "level set: an empty level" "*level_servo in case is not a number ()*" {
    bench::check_level_set [dict replace $working servo {}] case
}
raises "level set: a word for a bias" "*level_nbias in case is not a number (high)*" {
    bench::check_level_set [dict replace $working nbias high] case
}
set env(SIGNOFF_VDD) 1.8V
raises "level set: a garbled supply" "*SIGNOFF_VDD in the environment is not a number (1.8V)*" {
    bench::check_level_set $working case
}
unset env(SIGNOFF_VDD)
raises "levels: no supply setting" "*SIGNOFF_VDD is not set*" {
    bench::check_levels $levels case
}

# VALUES

near "value: a print" [bench::value $levels level_servo] 0.8512 1e-12
equal "value: the first of several" [bench::value $levels level_ntune] 7.052000e-01
near "value: a measure with its span" [bench::value "swing               =  3.4e-01 from=  1.5e-06 to=  2e-06\n" swing] 0.34 1e-12
near "value: brackets" [bench::value "@m.xm1\[id\] = 1.5e-4\n@m.xm1\[gm\] = 2.5e-3\n" @m.xm1\[gm\]] 2.5e-3 1e-12
near "value: parentheses" [bench::value "i(vsupply) = -1.84e-03\n" i(vsupply)] -1.84e-3 1e-12
near "value: a dot is not a wildcard" [bench::value "axb = 5\na.b = 7\n" a.b] 7 0
near "value: brackets are not a class" [bench::value "xa = 1\nx\[ab\] = 2\n" x\[ab\]] 2 0
near "value: either case" [bench::value "gain_0 = 2.48\n" Gain_0] 2.48 0
near "value: a capital name in the log" [bench::value "GAIN_0 = 2.48\n" gain_0] 2.48 0
raises "value: missing" "*no value of gain_69*" {
    bench::value $levels gain_69
}
raises "value: a name that only begins another" "*no value of gain*" {
    bench::value "gain_0 = 2.48\n" gain
}
raises "value: nothing after the sign" "*no value of gain_0*" {
    bench::value "gain_0 =\n2.48\n" gain_0
}
foreach word {1.2.3 nan -nan inf 1.5e 2,5 0x10} {
    raises "value: $word" "*gain_0 in the ngspice output is not a number ($word)*" {
        bench::value "gain_0 = $word\n" gain_0
    }
}

# NGSPICE LOG SCAN

proc scan_passes {name text} {
    if {[catch {bench::scan_log $text case.log} message]} {
        fail $name $message
    } else {
        pass
    }
}

set clean [read_case ngspice_clean.txt]
scan_passes "scan: a clean log with a fall-back" $clean
foreach {name line} {
    "error at a line start" "Error on line 12 : vdinp dinp vcm dc 0 ac"
    "error in capitals, indented" "  ERROR: unknown subckt: xdut"
    "timestep too small" "doAnalyses: TRAN:  Timestep too small; time = 1.204e-07, timestep = 1.25e-21: trouble with node \"xdut.xcore.bpp\""
    "singular matrix" "Warning: singular matrix:  check node xdut.xcore.dp"
    "aborted" "run simulation(s) aborted"
    "could not find" "Warning: could not find a valid modelname"
    "no such vector" "  no such vector v(xdut.xcore.nope)"
    "measure failed" "  measure rise_last failed to find a crossing"
    "failed!" " meas tran rise_x when v(osc)=0.9 rise=30 failed!"
} {
    raises "scan: $name" "*reported '[string trim [string map {* \\* ? \\? \[ \\\[ \] \\\]} $line]]' in case.log*" {
        bench::scan_log "$clean$line\nNote: Simulation executed from .control section\n" case.log
    }
}
raises "scan: ngspice's failed measure" "*reported 'Error: measure  rise_x*" {
    bench::scan_log "$clean\nError: measure  rise_x  when(WHEN) : out of interval\n meas tran rise_x when v(a)=0.5 rise=30 failed!\n" case.log
}
foreach {name line} {
    "a count of errors" "errors = 0"
    "a node named error_amp" "error_amp = 8.841e-01"
    "an error vector printed inside a name" "level_error = 0"
} {
    scan_passes "scan: $name" "$clean$line\n"
}
scan_passes "scan: the word measure and a later failed stepping" \
    "Circuit: * situtune measure of the search\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
raises "scan: an empty log" "*case.log is empty*" {
    bench::scan_log " \n" case.log
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
