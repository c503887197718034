if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh flow/run.tcl WORK_HOME ?TARGET?"
    exit 2
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow/run.tcl: FLOW_HOME does not hold OpenROAD-flow-scripts"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [lindex $argv 0]]
set target [expr {[llength $argv] == 2 ? [lindex $argv 1] : "finish"}]
file mkdir $work
cd $work
exec make --file=[file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 $target >@ stdout 2>@ stderr
