# Each drawn leaf's own bench at the crossings of the specification's ranges, outside CI,
# and the filter's startup and osc benches for the blocks that have no bench of their own
# (bias and dac levels, the limiter's squaring). Writes a copy of each configuration with the
# crossing corners under build/crossings and appends what signoff sim prints to one text
# file for tcl/record.tcl.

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
# FILTER
# The filter's corners come from its limits file, so the crossings are added beside them.
set channel [open signoff/situtune.toml]
set text [read $channel]
close $channel
regsub -all {\n\[\[fault\]\][^\[]*} $text "\n" text
set start [string first {# BENCHES} $text]
set corners ""
foreach {corner body} $crossings {
    append corners "\[\[corner\]\]\nname = \"$corner\"\n$body\n\n"
}
set copy build/crossings/situtune.toml
set channel [open $copy w]
puts $channel "[string range $text 0 [expr {$start - 1}]]$corners[string range $text $start end]"
close $channel
if {[catch {exec signoff sim $copy startup osc --corner [join [dict keys $crossings] ,] -j 4 \
        --out build/crossings/situtune 2>@1} result]} {
    set failed 1
}
foreach line [split $result \n] {
    if {[string match row* $line] || [string match "Not a sign-off*" $line]} {
        puts $log $line
    }
}

# signoff sim shortens a long list of figures, so the record takes the chosen ones from each
# run's own log.
set chosen {
    startup {^settle_}
    osc     {^(code|start_us|a_cal_trimmed|f0_ac_trimmed_mhz|fosc_trimmed_mhz|offset_pct|offset_linear_pct|offset_amplitude_pct)$}
}
foreach {bench pattern} $chosen {
    foreach corner [dict keys $crossings] {
        set path build/crossings/situtune/spec/$bench/$corner/command.log
        set figures {}
        if {[file readable $path]} {
            set channel [open $path]
            foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} [read $channel]] {
                if {[regexp $pattern $name]} {
                    lappend figures "$name=$value"
                }
            }
            close $channel
        }
        if {$figures eq {}} {
            puts $log "$bench $corner: no figures in $path"
            set failed 1
        } else {
            puts $log "$bench $corner: [join $figures {, }]"
        }
    }
}

close $log
exit $failed
