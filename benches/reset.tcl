set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]

set root $bench::root
set dir [file normalize [bench::dir]]
set program [file join $dir tb_reset.vvp]
set log [file join $dir tb_reset.log]
file delete $program $log

# COMPILE AND RUN

set start [bench::children_seconds]
if {[catch {exec iverilog -g2012 -o $program [file join $root rtl situtune_cal.sv] \
        [file join $root tests logic tb_reset.sv] >& [file join $dir iverilog.log]} message]} {
    error "reset: iverilog failed ($message), see [file join $dir iverilog.log]"
}
if {[catch {exec vvp -n $program >& $log} message]} {
    error "reset: vvp failed ($message), see $log"
}
set seconds [expr {[bench::children_seconds] - $start}]

# RESULT

set channel [open $log]
set text [string trimright [read $channel]]
close $channel

if {[regexp -line {^FAIL .*$} $text line]} {
    error "reset: $line, see $log"
}
if {![regexp -line {^0 faults in the test itself$} $text]} {
    error "reset: no clean self-check line in $log"
}
set last [lindex [split $text \n] end]
if {![regexp {^reset: ([0-9]+) unknown of ([0-9]+) samples$} $last -> unknown samples]} {
    error "reset: the last line of $log is not the result ('$last')"
}
if {$samples == 0} {
    error "reset: no output was sampled, see $log"
}

bench::figure unknown $unknown %d
puts stderr [format "reset: %.1f s of Icarus CPU time, %d samples" $seconds $samples]
