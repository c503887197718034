# Each drawn leaf's own bench at the crossings of the specification's ranges, outside CI.
# Writes a copy of each leaf's configuration with the crossing corners under build/crossings
# and appends what signoff sim prints to one text file for tcl/record.tcl.

set crossings {
    ss_cold_nominal {process = "ss"
vdd = 1.62
temp = -40}
    ff_hot_low {process = "ff"
vdd = 1.62
temp = 85}
    ss_low_rc {process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"}
    ff_high_rc {process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"}
}

set output [lindex $argv 0]
file mkdir build/crossings
set log [open $output w]
set failed 0

foreach config [lsort [glob signoff/*.toml]] {
    set name [file rootname [file tail $config]]
    if {[string match *.limits $name] || $name eq "situtune"} {
        continue
    }
    set channel [open $config]
    set text [read $channel]
    close $channel

    # CORNERS
    set start [string first {[[corner]]} $text]
    set end [string first {# BENCHES} $text]
    if {$start < 0 || $end < 0} {
        error "crossings: $config has no corner or bench section"
    }
    set corners ""
    foreach {corner body} $crossings {
        append corners "\[\[corner\]\]\nname = \"$corner\"\n$body\n\n"
    }
    set text "[string range $text 0 [expr {$start - 1}]]$corners[string range $text $end end]"
    regsub -all {\n\[\[fault\]\][^\[]*} $text "\n" text
    set copy build/crossings/$name.toml
    set channel [open $copy w]
    puts $channel $text
    close $channel

    # RUNS
    regexp {\[\[bench\]\]\s*name = "([^"]+)"} $text -> bench
    foreach {corner body} $crossings {
        if {[catch {exec signoff sim $copy $bench --corner $corner --out build/crossings/$name.$corner 2>@1} result]} {
            set failed 1
        }
        puts $log [lindex [split $result \n] 0]
        foreach line [split $result \n] {
            if {[string match row* $line] || [string match "Not a sign-off*" $line]} {
                puts $log $line
            }
        }
    }
}
close $log
exit $failed
