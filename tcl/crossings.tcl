lassign $argv output summary jobs
if {$summary eq ""} {
    error "usage: crossings.tcl LOG SUMMARY ?JOBS?"
}
if {$jobs eq ""} {
    set jobs 8
}

# CROSSINGS
# Four for each drawn leaf's own bench, and all sixteen of process, passives, supply and
# temperature for the filter's whole, osc, startup and limiter_duty benches
set leaf_crossings {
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

set filter_crossings {}
foreach process {ss ff} {
    foreach passives {low high} {
        foreach vdd {1.62 1.98} {
            foreach {temp label} {-40 cold 85 hot} {
                set name ${process}_${passives}_rc_[string map {. v} $vdd]_$label
                dict set filter_crossings $name [dict create process $process passives $passives vdd $vdd temp $temp]
            }
        }
    }
}

proc corner_text {name body} {
    return "\[\[corner\]\]\nname = \"$name\"\n$body\n\n"
}

proc filter_body {crossing} {
    dict with crossing {
        return "process = \"$process\"\nvdd = $vdd\ntemp = $temp\nres = \"$passives\"\ncap = \"$passives\""
    }
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc keep_rows {result log} {
    foreach line [split $result \n] {
        if {[string match row* $line] || [string match "Not a sign-off*" $line]} {
            puts $log $line
        }
    }
}

file mkdir build/crossings
set log [open $output w]
set failed 0

# LEAVES
foreach config [lsort [glob signoff/*.toml]] {
    set name [file rootname [file tail $config]]
    if {[string match *.limits $name] || $name in {situtune crossings}} {
        continue
    }
    set text [read_file $config]
    set start [string first {[[corner]]} $text]
    set end [string first {# BENCHES} $text]
    if {$start < 0 || $end < 0} {
        error "crossings: $config has no corner or bench section"
    }
    set corners ""
    foreach {corner body} $leaf_crossings {
        append corners [corner_text $corner $body]
    }
    set text "[string range $text 0 [expr {$start - 1}]]$corners[string range $text $end end]"
    regsub -all {\n\[\[fault\]\][^\[]*} $text "\n" text
    set copy build/crossings/$name.toml
    write_file $copy $text

    regexp {\[\[bench\]\]\s*name = "([^"]+)"} $text -> bench
    foreach corner [dict keys $leaf_crossings] {
        if {[catch {exec signoff sim $copy $bench --corner $corner --out build/crossings/$name.$corner 2>@1} result]} {
            set failed 1
        }
        puts $log [lindex [split $result \n] 0]
        keep_rows $result $log
    }
}

# FILTER
# The filter's corners come from its limits file, so the crossings are added beside them.
set text [read_file signoff/situtune.toml]
regsub -all {\n\[\[fault\]\][^\[]*} $text "\n" text
set start [string first {# BENCHES} $text]
set corners ""
dict for {corner crossing} $filter_crossings {
    append corners [corner_text $corner [filter_body $crossing]]
}
set copy build/crossings/situtune.toml
write_file $copy "[string range $text 0 [expr {$start - 1}]]$corners[string range $text $start end]"
set benches {whole osc startup limiter_duty}
if {[catch {exec signoff sim $copy {*}$benches --corner [join [dict keys $filter_crossings] ,] -j $jobs \
        --out build/crossings/situtune 2>@1} result]} {
    set failed 1
}
keep_rows $result $log

# signoff sim shortens a long list of figures, so the record takes the chosen ones from each
# run's own log.
set chosen {
    whole   {^(code|err|done_us|f0_mhz|q|f0_uncal_mhz|cpu_s)$}
    osc     {^(code|a_cal_trimmed|f0_ac_trimmed_mhz|fosc_trimmed_mhz|offset_pct|offset_linear_pct|offset_amplitude_pct|follower_lag_deg|start_us)$}
    startup {^settle_us$}
    limiter_duty {.}
}
dict for {bench pattern} $chosen {
    foreach corner [dict keys $filter_crossings] {
        set path build/crossings/situtune/spec/$bench/$corner/command.log
        if {![file readable $path]} {
            set path build/crossings/situtune/spec/$bench/$corner/run.log
        }
        set figures {}
        if {[file readable $path]} {
            foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} [read_file $path]] {
                if {[regexp $pattern $name] && ![dict exists $figures $name]} {
                    dict set figures $name $value
                }
            }
        }
        if {$figures eq {}} {
            puts $log "$bench $corner: no figures in $path"
            set failed 1
        } else {
            puts $log "$bench $corner: [join [lmap {name value} $figures {string cat $name = $value}] {, }]"
        }
        set found($bench,$corner) $figures
    }
}

# SUMMARY
# The calibrated filter at each crossing against the specification's f0 of 20 MHz within 4%
# and its Q of 1.0 within 20%.
set lines [list "## The calibrated filter at each crossing" ""]
lappend lines "| Crossing | Process | R and C | Supply (V) | Temperature (C) | Code | err | f0 (MHz) | f0 error (%) | Q | Offset (%) | Result |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
set worst 0.0
set misses 0
dict for {corner crossing} $filter_crossings {
    set whole $found(whole,$corner)
    set osc $found(osc,$corner)
    set offset [expr {[dict exists $osc offset_pct] ? [dict get $osc offset_pct] : "missing"}]
    if {[dict exists $whole f0_mhz] && [dict exists $whole q] && [dict exists $whole code]} {
        set f0 [dict get $whole f0_mhz]
        set q [dict get $whole q]
        set error_pct [expr {100.0 * ($f0 - 20.0) / 20.0}]
        set worst [expr {max($worst, abs($error_pct))}]
        set ok [expr {abs($error_pct) <= 4.0 && $q >= 0.8 && $q <= 1.2}]
        if {!$ok} {
            incr misses
        }
        lappend lines "| $corner | [dict get $crossing process] | [dict get $crossing passives] | [dict get $crossing vdd] | [dict get $crossing temp] | [dict get $whole code] | [dict get $whole err] | [format %.3f $f0] | [format %+.2f $error_pct] | [format %.3f $q] | $offset | [expr {$ok ? "met" : "missed"}] |"
    } else {
        incr misses
        set failed 1
        lappend lines "| $corner | [dict get $crossing process] | [dict get $crossing passives] | [dict get $crossing vdd] | [dict get $crossing temp] | | | | | | $offset | no result |"
    }
}
lappend lines "" "Worst f0 error over the crossings that ran: [format %.2f $worst]%. Crossings that missed f0 or Q, or gave no result: $misses of [dict size $filter_crossings]."
write_file $summary [join $lines \n]

close $log
exit $failed
