#!/usr/bin/env tclsh

package require Tcl 8.6
package require csv
package require json

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/situtune.toml
    variable format %.4g
    variable pendingPath [file join $root signoff pending]
}
source [file join $datasheet::root tcl measure.tcl]

# READING THE RUN

proc datasheet::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc datasheet::slurp {path} {
    if {![file isfile $path]} {
        error "datasheet: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The specification table as a list of dicts with the keys row, limit, worst, unit, where,
# least, greatest and status. A cell may hold an escaped bar (\|).
proc datasheet::read_table {path} {
    set keys {row limit worst unit where least greatest status}
    set lines [split [string trimright [slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "datasheet: $path line 1: not the header of a specification table"
    }
    if {![regexp {^\|(---\|){8}$} [string trim [lindex $lines 1]]]} {
        error "datasheet: $path line 2: not the rule under the header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string match {|*|} $line] || [string match {*\\|} $line]} {
            error "datasheet: $path line $number: garbled: $line"
        }
        set cells [lmap cell [split [string map {\\| \x00} [string range $line 1 end-1]] |] {
            string map {\x00 |} [string trim $cell]
        }]
        if {[llength $cells] != 8} {
            error "datasheet: $path line $number: [llength $cells] cells instead of 8"
        }
        set row {}
        foreach key $keys cell $cells {
            dict set row $key $cell
        }
        foreach key {worst least greatest} {
            if {[dict get $row $key] ne "" && ![is_number [dict get $row $key]]} {
                error "datasheet: $path line $number: $key is not a number ([dict get $row $key])"
            }
        }
        if {[dict get $row row] eq "" || [dict get $row status] eq ""} {
            error "datasheet: $path line $number: a row without its name or status"
        }
        lappend rows $row
    }
    if {$rows eq {}} {
        error "datasheet: $path holds no row"
    }
    return $rows
}

# Every value of the run as a list of {row where value unit netlist}
proc datasheet::read_values {path} {
    set lines [split [string trimright [slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path line 1: not the header of the values"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        if {[regexp -all {"} $line] % 2 || [catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "datasheet: $path line $number: garbled: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![is_number $value]} {
            error "datasheet: $path line $number: garbled: $line"
        }
        if {$netlist ni {configured schematic layout}} {
            error "datasheet: $path line $number: unknown netlist $netlist"
        }
        lappend values [list $row $where [expr {double($value)}] $unit $netlist]
    }
    return $values
}

# Figures that a bench printed as 'name = number' in one command log, as a dict of name to
# its values. Other lines are the bench's messages.
proc datasheet::read_figures {path} {
    set figures {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (.*)$} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "datasheet: $path line $number: $name is not a number ($value)"
        }
        dict lappend figures $name [expr {double($value)}]
    }
    return $figures
}

# The figures of every run of a bench, as a dict of point (tt, tt_sample_3) to its figures,
# or to {} with the reason in failures
proc datasheet::bench_runs {folder bench {failuresVar ""}} {
    if {$failuresVar ne ""} {
        upvar 1 $failuresVar failures
    }
    set failures {}
    set runs {}
    foreach path [lsort -dictionary [glob -nocomplain -type d -directory [file join $folder spec $bench] *]] {
        set point [file tail $path]
        set log [file join $path command.log]
        if {![file isfile $log]} {
            dict set failures $point "no command log"
            continue
        }
        dict set runs $point [read_figures $log]
    }
    return $runs
}

# PICKING

# Minimum, typical and maximum of a list of {where value}, as {min where typ max where}. The
# typical value is the one at tt, empty where there is none.
proc datasheet::pick {pairs} {
    lassign [measure::worst min $pairs] low lowWhere
    lassign [measure::worst max $pairs] high highWhere
    set typical ""
    foreach pair $pairs {
        if {[lindex $pair 0] eq "tt"} {
            set typical [lindex $pair 1]
        }
    }
    return [list $low $lowWhere $typical $high $highWhere]
}

# The mean of the values, for mismatch samples
proc datasheet::mean {pairs} {
    if {$pairs eq {}} {
        error "datasheet: mean of no value"
    }
    set sum 0.0
    foreach pair $pairs {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    return [expr {$sum / [llength $pairs]}]
}

# {low high} from a limit of the specification table; an open end is empty
proc datasheet::limit_bounds {text} {
    set low ""
    set high ""
    regexp {at least ([-+0-9.eE]+)} $text -> low
    regexp {at most ([-+0-9.eE]+)} $text -> high
    return [list $low $high]
}

proc datasheet::limit_text {text} {
    lassign [limit_bounds $text] low high
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$text eq "no limit"} {
        return "reported"
    }
    return $text
}

# CONFIGURATION
# The [[spec]] and [[corner]] entries of the configuration and the files that it includes, as a
# dict of table name to a list of dicts. Only single-line strings, numbers and booleans are
# read, which is what these tables hold.
proc datasheet::read_config {path} {
    variable root
    set tables {}
    set current ""
    set entry {}
    set includes {}
    foreach line [split [slurp [file join $root $path]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[([\w.]+)\]$} $line -> name]} {
            if {$current ne ""} {
                dict lappend tables $current $entry
            }
            set current [expr {[string match {\[\[*} $line] ? $name : ""}]
            set entry {}
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $line -> key value]} {
            set value [string map {\\" \" \\\\ \\} $value]
        } elseif {![regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $line -> key value]} {
            continue
        }
        if {$current eq "" && $key eq "include" && $entry eq {}} {
            lappend includes $value
        } elseif {$current ne ""} {
            dict set entry $key $value
        }
    }
    if {$current ne ""} {
        dict lappend tables $current $entry
    }
    foreach include $includes {
        dict for {name entries} [read_config $include] {
            foreach one $entries {
                dict lappend tables $name $one
            }
        }
    }
    return $tables
}

# RTL parameters as a dict of name to value
proc datasheet::rtl_parameters {path} {
    set parameters {}
    foreach {line name value} [regexp -all -inline {parameter\s+int\s+(\w+)\s*=\s*(\d+)} [slurp $path]] {
        dict set parameters $name $value
    }
    foreach name {TYPICAL_CODE TARGET START_CYCLES KICK_CYCLES SETTLE_CYCLES WINDOW_CYCLES HANDOVER_CYCLES RESTORE_CYCLES} {
        if {![dict exists $parameters $name]} {
            error "datasheet: no parameter $name in $path"
        }
    }
    return $parameters
}

# Reasons for rows that a run left unmeasured: the open item or the report's text for a row that
# the run missed, then the pending list's own rows for this configuration
proc datasheet::reasons {report pending} {
    set reasons {}
    foreach item [dict get $report missed] {
        lassign $item key text open
        if {[regexp {^[^:]+:spec:(\S+)$} $key -> name]} {
            dict set reasons $name [expr {$open ne "" ? $open : $text}]
        }
    }
    foreach row $pending {
        lassign $row key reason
        if {[regexp {^([^:]+):spec:(\S+)$} $key -> owner name] && [covers $owner [dict get $report name]]
                && ![dict exists $reasons $name]} {
            dict set reasons $name $reason
        }
    }
    return $reasons
}

# SIGNOFF STATUS

# The run's report.json as a dict with its name, verdict, not_run, checks (name to status)
# and missed, a list of {key text pending} for every item that did not pass
proc datasheet::read_report {path} {
    if {[catch {json::json2dict [slurp $path]} data] || [catch {dict size $data}]} {
        error "datasheet: $path is not a signoff report: $data"
    }
    foreach key {name verdict checks} {
        if {![dict exists $data $key]} {
            error "datasheet: $path holds no $key"
        }
    }
    set verdict [dict get $data verdict]
    if {$verdict ni {PASS OPEN PARTIAL FAIL}} {
        error "datasheet: $path: unknown verdict '$verdict'"
    }
    set name [dict get $data name]
    set checks {}
    set missed {}
    dict for {check result} [dict get $data checks] {
        if {[catch {dict get $result status} status] || [catch {dict get $result items} items]} {
            error "datasheet: $path: check $check has no status or items"
        }
        dict set checks $check $status
        foreach item $items {
            if {[dict get $item status] eq "pass"} {
                continue
            }
            set pending [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
            lappend missed [list $name:$check:[dict get $item name] [dict get $item text] $pending]
        }
    }
    set notRun [expr {[dict exists $data not_run] ? [dict get $data not_run] : {}}]
    return [dict create name $name verdict $verdict not_run $notRun checks $checks missed $missed]
}

# The open items as {key reason}, read as signoff reads them: the first word of a line that
# is not a comment is its key, and the rest its reason.
proc datasheet::read_pending {path} {
    set rows {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        set reason [string trim $reason " \t\r|#"]
        if {$reason eq ""} {
            error "datasheet: $path line $number: $key has no reason"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# The first clause of a reason, cut to about thirty words
proc datasheet::brief_reason {text {limit 30}} {
    foreach mark {"; " ". "} {
        set end [string first $mark $text]
        if {$end > 0} {
            set text [string range $text 0 [expr {$end - 1}]]
        }
    }
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] > $limit} {
        return "[join [lrange $words 0 [expr {$limit - 1}]]] …"
    }
    return [join $words]
}

# A pending key against an item's key, where only * is special
proc datasheet::covers {pattern name} {
    return [string match [string map {\\ \\\\ [ \\[ ] \\] ? \\?} $pattern] $name]
}

proc datasheet::checks_in {report state} {
    set names {}
    dict for {check status} [dict get $report checks] {
        if {$status eq $state} {
            lappend names $check
        }
    }
    return $names
}

# The verdict in words and the open items as table rows {key state reason}, the run's missed
# items first
proc datasheet::status {report pending} {
    set verdict [dict get $report verdict]
    set text "Signoff ended this run with SIGNOFF $verdict."
    switch $verdict {
        PASS {
            append text " Every check passed or had nothing to judge, so the IP is signed off as far as\
                this run reaches."
        }
        OPEN {
            append text " The IP is not signed off. Each item that failed in this run (in the\
                [and_list [checks_in $report open]] check) is on the list of open items."
        }
        PARTIAL {
            append text " The IP is not signed off, because the run left out\
                [and_list [dict get $report not_run]]."
        }
        FAIL {
            append text " The IP is not signed off, because\
                [and_list [concat [checks_in $report fail] [checks_in $report error]]] failed."
        }
    }
    set rows {}
    set used {}
    foreach item [dict get $report missed] {
        lassign $item key reason open
        if {$open ne ""} {
            lappend rows [list $key "missed, open" [brief_reason $open]]
        } else {
            lappend rows [list $key missed [brief_reason $reason]]
        }
        foreach row $pending {
            if {[covers [lindex $row 0] $key]} {
                lappend used [lindex $row 0]
            }
        }
    }
    foreach row $pending {
        lassign $row key reason
        if {$key in $used} {
            continue
        }
        set name [lindex [split $key :] 0]
        if {$name eq $key} {
            set state "design note"
        } elseif {[covers $name [dict get $report name]]} {
            set state "not missed in this run"
        } else {
            set state "$name configuration"
        }
        lappend rows [list $key $state [brief_reason $reason]]
    }
    return [list $text $rows]
}

# THE RUN
# Everything the datasheet takes from one run, in the namespace's variables

proc datasheet::load {folder} {
    variable config
    variable table [read_table [file join $folder spec table.md]]
    variable values [read_values [file join $folder spec values.csv]]
    variable rows {}
    variable corners {}
    variable pendingPath
    variable report [read_report [file join $folder report.json]]
    variable pending {}
    if {[file isfile $pendingPath] || [dict get $report verdict] ne "PASS"} {
        set pending [read_pending $pendingPath]
    }
    variable why [reasons $report $pending]
    variable run $folder
    variable wires [wire_loads $folder]
    set leaves [core_netlist $folder]
    set joint [expr {[string match "* on the schematic" $leaves] ? "," : ""}]
    variable core "$leaves$joint in a schematic top level with $wires"
    set tables [read_config $config]
    foreach entry [dict get $tables spec] {
        dict set rows [dict get $entry name] $entry
    }
    foreach entry [dict get $tables corner] {
        dict set corners [dict get $entry name] $entry
    }

    # Each row's line of the table, found by its description.
    variable lines {}
    foreach line $table {
        dict set lines [dict get $line row] $line
    }
    foreach value $values {
        if {![dict exists $rows [lindex $value 0]]} {
            error "datasheet: values.csv holds row [lindex $value 0], which $config lacks"
        }
    }
    foreach name [dict keys $rows] {
        set pairs [row_values $name]
        set key [row_key $name]
        if {$pairs eq {}} {
            continue
        }
        if {![dict exists $lines $key]} {
            error "datasheet: values.csv holds row $name, which the specification table lacks"
        }
    }
}

proc datasheet::row_key {name} {
    variable rows
    if {[dict exists $rows $name about] && [dict get $rows $name about] ne ""} {
        return [dict get $rows $name about]
    }
    return $name
}

# {where value} of one row
proc datasheet::row_values {name} {
    variable values
    set pairs {}
    foreach value $values {
        if {[lindex $value 0] eq $name} {
            lappend pairs [list [lindex $value 1] [lindex $value 2]]
        }
    }
    return $pairs
}

proc datasheet::bench_of {name} {
    variable rows
    if {![dict exists $rows $name figure]} {
        return ""
    }
    return [lindex [split [dict get $rows $name figure] .] 0]
}

# The drawn blocks as the run simulated them: signoff leaves LEAF.spice in the run's netlists
# for an extracted leaf and LEAF.schematic.spice for one on its schematic.
proc datasheet::leaf_text {folder leaves} {
    set schematic {}
    foreach leaf $leaves {
        if {![file isfile [file join $folder netlists $leaf.spice]]} {
            lappend schematic $leaf
        }
    }
    if {$schematic eq {}} {
        return "extracted leaves (C only)"
    }
    if {[llength $schematic] == [llength $leaves]} {
        return "schematic leaves"
    }
    return "extracted leaves (C only) with [and_list $schematic] on the schematic"
}

proc datasheet::and_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc datasheet::core_netlist {folder} {
    return [leaf_text $folder {ota cmfb cmfb_hp fdccii shadow capacitors dac bias limiter drivers}]
}

# The loads between the core's leaves. bench::core places the drawn core's extracted loads
# (the cw capacitors of spice/core_wires.spice) in the core of every deck it writes, so a run
# whose decks hold none was simulated with estimated loads.
proc datasheet::wire_loads {folder} {
    set decks [glob -nocomplain -directory [file join $folder spec] */*/core_loaded.spice */*/*.cir]
    foreach path $decks {
        if {[regexp -line {^cw\S*\s} [slurp $path]]} {
            return "extracted wire loads"
        }
    }
    return "estimated wire loads"
}

# What a bench simulates. The core's top level is always spice/core.spice as written.
proc datasheet::origin {bench} {
    variable core
    variable run
    set origins {
        whole   {CORE, with the logic}
        decide  {CORE, with the logic}
        spread  {CORE, mismatch}
        cal     {model with the logic}
        sweep   {model with the logic}
        model   {model against CORE}
        reset   logic
        flow    logic
    }
    foreach name {thd idd loops startup osc step} {
        dict set origins $name CORE
    }
    if {$bench eq "limiter_duty"} {
        return "limiter_duty deck on [leaf_text $run {limiter drivers}]"
    }
    if {![dict exists $origins $bench]} {
        return "$bench bench"
    }
    return [string map [list CORE $core] [dict get $origins $bench]]
}

# ELECTRICAL CHARACTERISTICS
# One line of the table as {label min typ max unit limit status origin}

proc datasheet::show {value {where ""}} {
    variable format
    if {$value eq ""} {
        return ""
    }
    set text [format $format $value]
    if {$where ne "" && $where ne "tt"} {
        append text " ($where)"
    }
    return $text
}

proc datasheet::row_line {label name} {
    variable lines
    variable core
    variable why
    set bench [bench_of $name]
    set origin [expr {$bench eq "" ? "" : [origin $bench]}]
    set pairs [row_values $name]
    set key [row_key $name]
    set line [expr {[dict exists $lines $key] ? [dict get $lines $key] : {}}]
    set unit [expr {$line ne {} ? [dict get $line unit] : ""}]
    set limit [expr {$line ne {} ? [limit_text [dict get $line limit]] : ""}]
    if {$pairs eq {}} {
        if {$line eq {}} {
            set reason "row $name is not in this run"
        } elseif {[dict exists $why $name]} {
            set reason [dict get $why $name]
        } else {
            set reason "[dict get $line status] in this run"
        }
        return [list $label missing "" "" $unit $limit "missing, because $reason" $origin]
    }
    set status [dict get $line status]
    if {[llength $pairs] == 1 && ![regexp {^\w+$} [lindex $pairs 0 0]]} {
        # A statistic over samples, such as tt, sigma/mean of 10 samples
        return [list $label "" [show [lindex $pairs 0 1]] "" $unit $limit $status "$origin ([lindex $pairs 0 0])"]
    }
    if {[lsearch -regexp [lmap pair $pairs {lindex $pair 0}] {sample}] >= 0} {
        lassign [pick $pairs] low lowWhere typical high highWhere
        return [list $label [show $low] [show [mean $pairs]] [show $high] $unit $limit $status \
            "$origin, [llength $pairs] samples, mean as typical"]
    }
    lassign [pick $pairs] low lowWhere typical high highWhere
    return [list $label [show $low $lowWhere] [show $typical] [show $high $highWhere] $unit $limit $status $origin]
}

# One figure of a bench at every point of the run, as {pairs missing}: pairs of {point value}
# and the points that lack it, with the reason where there is one
proc datasheet::figure_pairs {bench figure} {
    variable run
    set runs [bench_runs $run $bench failures]
    set pairs {}
    set missing {}
    dict for {point failure} $failures {
        lappend missing "$point ($failure)"
    }
    dict for {point figures} $runs {
        if {[dict exists $figures $figure]} {
            lappend pairs [list $point [lindex [dict get $figures $figure] end]]
        } else {
            lappend missing $point
        }
    }
    return [list $pairs $missing]
}

# A line over the points of pairs, or a missing one with the reason
proc datasheet::pairs_line {label pairs missing unit origin reason} {
    if {$pairs eq {}} {
        return [list $label missing "" "" $unit reported "missing, because $reason" $origin]
    }
    lassign [pick $pairs] low lowWhere typical high highWhere
    set status measured
    if {$missing ne {}} {
        set status "missing at [join $missing {, }]"
    }
    return [list $label [show $low $lowWhere] [show $typical] [show $high $highWhere] $unit reported $status $origin]
}

proc datasheet::absent_reason {bench figure missing} {
    if {$missing eq {}} {
        return "the run has no $bench bench"
    }
    return "the $bench bench printed no $figure at [join $missing {, }]"
}

# A figure that a bench prints without a row of its own, over the bench's runs. from replaces
# the bench's origin for a figure of one side of a comparison (model, or CORE for the core).
proc datasheet::figure_line {label bench figure unit {from ""}} {
    variable core
    lassign [figure_pairs $bench $figure] pairs missing
    set origin [expr {$from eq "" ? [origin $bench] : [string map [list CORE $core] $from]}]
    return [pairs_line $label $pairs $missing $unit $origin [absent_reason $bench $figure $missing]]
}

# The difference in % of one figure from another of the same bench, at each point
proc datasheet::difference_line {label bench figure reference} {
    lassign [figure_pairs $bench $figure] values missing
    lassign [figure_pairs $bench $reference] references otherMissing
    set pairs {}
    foreach pair $values {
        lassign $pair point value
        set index [lsearch -exact -index 0 $references $point]
        if {$index < 0 || [lindex $references $index 1] == 0} {
            lappend missing $point
            continue
        }
        lappend pairs [list $point [expr {100.0 * ($value / [lindex $references $index 1] - 1.0)}]]
    }
    set missing [lsort -unique [concat $missing $otherMissing]]
    return [pairs_line $label $pairs $missing % [origin $bench] \
        [absent_reason $bench "$figure or $reference" $missing]]
}

# TEMPERATURE

# Two corners of the configuration that differ in temperature alone, as {cold hot}
proc datasheet::temperature_pair {} {
    variable corners
    dict for {cold one} $corners {
        dict for {hot other} $corners {
            if {[dict get $other temp] <= [dict get $one temp]} {
                continue
            }
            set same 1
            foreach key {process vdd res cap} {
                set a [expr {[dict exists $one $key] ? [dict get $one $key] : ""}]
                set b [expr {[dict exists $other $key] ? [dict get $other $key] : ""}]
                if {$a ne $b} {
                    set same 0
                }
            }
            if {$same} {
                return [list $cold $hot]
            }
        }
    }
    error "datasheet: no two corners differ in temperature alone"
}

# Drift in %/°C from f0 at two temperatures, against their mean
proc datasheet::drift {coldF coldT hotF hotT} {
    if {$hotT == $coldT || $coldF <= 0 || $hotF <= 0} {
        error "datasheet: no drift from $coldF at $coldT °C and $hotF at $hotT °C"
    }
    return [expr {200.0 * ($hotF - $coldF) / ($hotF + $coldF) / ($hotT - $coldT)}]
}

# The least margin in % of pairs {where f} to the limits low and high, as {margin where f}
proc datasheet::least_margin {pairs low high} {
    set margins {}
    foreach pair $pairs {
        lassign $pair where f
        set room [expr {min($f - $low, $high - $f)}]
        lappend margins [list "$where [format %.6g $f]" [expr {100.0 * $room / $f}]]
    }
    lassign [measure::worst min $margins] margin label
    return [list $margin {*}$label]
}

# The calibrated f0's least margin to its limits in this run, or the reason in reasonVar
proc datasheet::f0_margin {reasonVar} {
    variable lines
    upvar 1 $reasonVar reason
    set pairs [row_values f0]
    if {$pairs eq {} || ![dict exists $lines [row_key f0]]} {
        set reason "row f0 is not in this run"
        return {}
    }
    lassign [limit_bounds [dict get $lines [row_key f0] limit]] low high
    if {$low eq "" || $high eq ""} {
        set reason "row f0 has no two-sided limit"
        return {}
    }
    return [least_margin $pairs $low $high]
}

# f0 at the reset code from the whole bench at the two corners, its drift and the temperature
# change that spends the least margin, as rows {parameter value from}
proc datasheet::temperature_rows {} {
    variable corners
    lassign [temperature_pair] cold hot
    lassign [figure_pairs whole f0_uncal_mhz] pairs
    set f {}
    foreach corner [list $cold $hot] {
        set index [lsearch -exact -index 0 $pairs $corner]
        if {$index < 0} {
            return [list [list "Drift of f0 at the reset code" missing \
                "missing, because the whole bench printed no f0_uncal_mhz at $corner"]]
        }
        lappend f [lindex $pairs $index 1]
    }
    lassign $f coldF hotF
    set coldT [dict get $corners $cold temp]
    set hotT [dict get $corners $hot temp]
    set drift [drift $coldF $coldT $hotF $hotT]
    set rows [list \
        [list "f0 at the reset code, $cold ($coldT °C)" "[show $coldF] MHz" "whole bench, f0_uncal_mhz"] \
        [list "f0 at the reset code, $hot ($hotT °C)" "[show $hotF] MHz" "whole bench, f0_uncal_mhz"] \
        [list "Drift of f0 at the reset code" "[format %.3f $drift] %/°C" "the two above, against their mean"]]
    set margin [f0_margin reason]
    if {$margin eq {}} {
        lappend rows [list "Temperature change that spends the least margin" missing "missing, because $reason"]
        return $rows
    }
    lassign $margin least where value
    lappend rows [list "Least margin of the calibrated f0 to its limits" "[format %.2f $least] % ($value MHz at $where)" "row f0"]
    if {$least <= 0} {
        lappend rows [list "Temperature change that spends the least margin" none \
            "the calibrated f0 lies outside its limits at $where"]
    } else {
        lappend rows [list "Temperature change that spends the least margin" \
            "[format %.1f [expr {$least / abs($drift)}]] °C" "margin over drift"]
    }
    return $rows
}

# CONDITIONS

# SPICE number with its scale (10u, 1meg, 50f) as a double
proc datasheet::spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> number scale]
            || ![string is double -strict $number]} {
        error "datasheet: '$text' is not a SPICE number"
    }
    set scale [string tolower $scale]
    return [expr {$number * ($scale eq "" ? 1.0 : [dict get $scales $scale])}]
}

# The submatches of the first line of a deck of the run that matches pattern, in the decks of
# the benches at tt first, as {submatches deck}; empty where no deck has one
proc datasheet::deck_line {benches pattern} {
    variable run
    foreach bench $benches {
        set decks [lsort [glob -nocomplain -directory [file join $run spec $bench tt] *.sp]]
        lappend decks {*}[lsort [glob -nocomplain -directory [file join $run spec $bench] */*.sp]]
        foreach deck $decks {
            set found [regexp -inline -line -nocase $pattern [slurp $deck]]
            if {$found ne {}} {
                set where [lrange [file split $deck] end-2 end]
                return [list [lrange $found 1 end] "$bench bench, [join $where /]"]
            }
        }
    }
    return {}
}

proc datasheet::ohms {text} {
    set value [spice_value $text]
    if {$value >= 1e3} {
        return "[show [expr {$value / 1e3}]] kΩ"
    }
    return "[show $value] Ω"
}

# A level of a source: a number, or the deck's vdd parameter, which Tcl reads without braces
proc datasheet::level_text {value} {
    if {[string trim $value "{}"] eq "vdd"} {
        return vdd
    }
    return "[show [spice_value $value]] V"
}

# The conditions of use as rows {condition required run from}: what the host must provide, and
# what the benches of this run applied
proc datasheet::conditions {} {
    variable corners
    set vdd [lsort -real -unique [lmap corner [dict values $corners] {dict get $corner vdd}]]
    set temps [lsort -real -unique [lmap corner [dict values $corners] {dict get $corner temp}]]
    set rows [list \
        [list Supply "1.62 to 1.98 V" "[and_list $vdd] V" "corners of the configuration"] \
        [list Temperature "-40 to 85 °C" "[and_list $temps] °C" "corners of the configuration"]]
    lappend rows {*}[clock_rows] {*}[bias_rows]

    set input [deck_line {idd thd} {^rinp\s+\S+\s+inp\s+(\S+)\s*$}]
    set source [deck_line {idd thd} {^vinp\s+\S+\s+(\S+)\s}]
    if {$input eq {} || $source eq {}} {
        lappend rows {{Input common mode} vcm {missing, because no deck of the run drives inp through rinp} {}}
    } else {
        lappend rows [list {Input common mode} vcm \
            "[lindex $source 0 0] through [ohms [lindex $input 0 0]] on each input" [lindex $input 1]]
    }
    lappend rows [load_row]
    return $rows
}

proc datasheet::clock_rows {} {
    set pulse [deck_line whole {^vclk\S*\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)}]
    set series [deck_line whole {^rclk\S*\s+\S+\s+\S+\s+(\S+)\s*$}]
    set buffer [deck_line whole {^xclk\S*\s.*\s(\S+)\s*$}]
    set margin [f0_margin reason]
    if {$margin eq {}} {
        set tolerance [list {Reference clock tolerance} missing "missing, because $reason" {}]
    } elseif {[lindex $margin 0] <= 0} {
        lassign $margin least where value
        set tolerance [list {Reference clock tolerance} none \
            "calibrated f0 outside its limits ($value MHz at $where)" "row f0"]
    } else {
        lassign $margin least where value
        set tolerance [list {Reference clock tolerance} \
            "within ±[format %.2f $least] %, less the drift of f0 since calibration" \
            "calibrated f0 [format %.2f $least] % inside its limits ($value MHz at $where)" "row f0"]
    }
    if {$pulse eq {} || $series eq {} || $buffer eq {}} {
        return [list \
            {{Reference clock} {20 MHz} {missing, because no deck of the whole bench drives clk from a pulse through rclk and a buffer} {}} \
            $tolerance]
    }
    lassign [lindex $pulse 0 0] low high delay rise fall width period
    if {$period eq ""} {
        error "datasheet: the clock pulse '[lindex $pulse 0 0]' has no period"
    }
    set frequency [expr {1e-6 / [spice_value $period]}]
    set rise [show [expr {[spice_value $rise] * 1e9}]]
    set fall [show [expr {[spice_value $fall] * 1e9}]]
    return [list \
        [list {Reference clock frequency} "20 MHz" "[show $frequency] MHz" [lindex $pulse 1]] \
        $tolerance \
        [list {Reference clock levels} "vss to vdd" \
            "[level_text $low] to [level_text $high] with $rise ns rise and $fall ns fall,\
            through [ohms [lindex $series 0 0]] and [lindex $buffer 0 0]" [lindex $pulse 1]]]
}

proc datasheet::bias_rows {} {
    variable corners
    set source [deck_line {idd thd} {^iref\s+(\S+)\s+ibias\s+(?:dc\s+)?(\S+)\s*$}]
    if {$source eq {}} {
        set current ""
        set rows [list {{ibias current} missing {missing, because no deck of the run drives ibias from iref} {}}]
    } else {
        lassign [lindex $source 0] from value
        set current "[show [expr {[spice_value $value] * 1e6}]] µA"
        set rows [list [list {ibias current} "$current into the pin" "$current from $from, constant" [lindex $source 1]]]
    }
    lassign [figure_pairs idd ibias_v] pairs missing
    if {$pairs eq {}} {
        lappend rows [list {ibias compliance} missing "missing, because [absent_reason idd ibias_v $missing]" {}]
        return $rows
    }
    lassign [pick $pairs] low lowWhere typical high highWhere
    set headroom [lmap pair $pairs {
        lassign $pair point value
        list $point [expr {[dict get $corners $point vdd] - $value}]
    }]
    lassign [measure::worst min $headroom] least where
    set partial [expr {$missing eq {} ? "" : ", missing at [join $missing {, }]"}]
    if {[llength $pairs] == 1} {
        set required "$current with the pin at [show $low] V, [show $least] V under vdd"
        set applied "pin at [show $low] V and [show $least] V under vdd, at $where only$partial"
    } else {
        set required "$current with the pin at [show $low] to [show $high] V, at least [show $least] V under vdd"
        set applied "pin at [show $low] V ($lowWhere) to [show $high] V ($highWhere),\
            [show $least] V under vdd ($where)$partial"
    }
    lappend rows [list {ibias compliance} [string trim $required] $applied "idd bench, ibias_v"]
    return $rows
}

proc datasheet::load_row {} {
    variable run
    set loads {}
    set where ""
    foreach bench {idd thd} {
        foreach deck [lsort [glob -nocomplain -directory [file join $run spec $bench tt] *.sp]] {
            foreach {line node value} [regexp -all -inline -line -nocase {^cload\S*\s+(\S+)\s+0\s+(\S+)\s*$} [slurp $deck]] {
                dict set loads $node [spice_value $value]
            }
            if {$loads ne {}} {
                set where "$bench bench, [join [lrange [file split $deck] end-2 end] /]"
                break
            }
        }
        if {$loads ne {}} {
            break
        }
    }
    set expected {lpp lpn bpp bpn hpp hpn vcm}
    if {[lsort [dict keys $loads]] ne [lsort $expected]} {
        return {{Output load} missing {missing, because no deck of the run loads each output and vcm} {}}
    }
    set values [lsort -real -unique [dict values $loads]]
    if {[llength $values] == 1} {
        set text "[show [expr {[lindex $values 0] * 1e15}]] fF on each output and on vcm"
    } else {
        set text [join [lmap {node value} $loads {string cat "$node " [show [expr {$value * 1e15}]] " fF"}] {, }]
    }
    return [list {Output load} "at most $text" $text $where]
}

# CALIBRATION TIMING
# The whole bench's timing.tran at tt: rst_n, en, cal, done, err, then the bandpass and
# lowpass differential outputs, each after its own time column

# Events of the trace as a dict: the time of each logic edge, the oscillation frequency in
# the microsecond after cal rises, and the bandpass's peak-to-peak after done
proc datasheet::timing_events {path vdd} {
    lassign [measure::read_tran $path 7] time vectors
    lassign $vectors reset enable cal done err band
    set events {}
    foreach name {reset enable cal done} vector [list $reset $enable $cal $done] {
        set rises [lmap edge [measure::crossings $time $vector [expr {$vdd / 2.0}]] {
            expr {[lindex $edge 1] == 1 ? [lindex $edge 0] : [continue]}
        }]
        if {$rises eq {}} {
            error "datasheet: $path: $name never rises"
        }
        dict set events $name [lindex $rises 0]
    }
    set falls [lmap edge [measure::crossings $time $cal [expr {$vdd / 2.0}]] {
        expr {[lindex $edge 1] == -1 ? [lindex $edge 0] : [continue]}
    }]
    if {$falls eq {}} {
        error "datasheet: $path: cal never falls"
    }
    dict set events cal_fall [lindex $falls 0]
    dict set events err [expr {[lindex $err end] > $vdd / 2.0}]
    set start [dict get $events cal]
    dict set events oscillation [measure::osc_frequency $time $band $start [expr {$start + 1e-6}]]
    set after [lmap t $time v $band {expr {$t > [dict get $events done] ? $v : [continue]}}]
    if {[llength $after] < 2} {
        error "datasheet: $path ends at done"
    }
    dict set events settled [expr {[tcl::mathfunc::max {*}$after] - [tcl::mathfunc::min {*}$after]}]
    dict set events end [lindex $time end]
    return $events
}

# The timing diagram: logic traces stacked over the bandpass, and the bandpass and lowpass in
# the microsecond after cal rises
proc datasheet::timing_plot {path events source vdd} {
    lassign [measure::read_tran $source 7] time vectors
    set data [file rootname $path].dat
    set columns [list t $time]
    foreach name {reset enable cal done err band low} vector $vectors {
        lappend columns $name $vector
    }
    set text ""
    foreach {*}$columns {
        set row [list [expr {$t * 1e6}]]
        foreach level [list $reset $enable $cal $done $err] offset {8 6.5 5 3.5 2} {
            lappend row [expr {$level > $vdd / 2.0 ? $offset + 1 : $offset}]
        }
        lappend row [expr {$band * 1e3}] [expr {$low * 1e3}]
        append text "[join $row]\n"
    }
    write_data $data $text
    set start [expr {[dict get $events cal] * 1e6}]
    set logic {}
    set names {}
    foreach column {2 3 4 5 6} name {rst_n en cal done err} offset {8 6.5 5 3.5 2} {
        lappend logic "'$data' using 1:$column with steps lw 2 notitle"
        lappend names "'$name' [expr {$offset + 0.5}]"
    }
    gnuplot [join [list \
        "set terminal pngcairo noenhanced size 720,680 font 'sans,10'" \
        "set output '$path'" \
        "set multiplot layout 3,1 title 'Calibration at tt'" \
        "set lmargin at screen 0.12" \
        "set rmargin at screen 0.95" \
        "set grid xtics" \
        "set xrange \[0:[expr {[dict get $events end] * 1e6}]\]" \
        "set ytics ([join $names {, }])" \
        "set yrange \[1.5:9.5\]" \
        "plot [join $logic {, }]" \
        "set ytics auto" \
        "set autoscale y" \
        "set ylabel 'bpp − bpn (mV)'" \
        "plot '$data' using 1:7 with lines lw 1 notitle" \
        "set xlabel 'Time (us)'" \
        "set xrange \[$start:[expr {$start + 1.0}]\]" \
        "set title 'First microsecond after cal rises'" \
        "set ylabel 'Output (mV)'" \
        "set key outside top center horizontal" \
        "plot '$data' using 1:7 with lines lw 2 title 'bpp − bpn', '$data' using 1:8 with lines lw 1 title 'lpp − lpn'" \
        "unset multiplot"] \n]
    file delete $data
}

# PLOTS

proc datasheet::gnuplot {script} {
    exec gnuplot << $script
}

proc datasheet::write_data {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The corner order of the configuration, then any other point
proc datasheet::ordered {points} {
    variable corners
    set first [lmap corner [dict keys $corners] {expr {$corner in $points ? $corner : [continue]}}]
    return [concat $first [lsort -dictionary [lmap point $points {expr {$point in $first ? [continue] : $point}}]]]
}

# Magnitude and phase of one output at every corner, from the thd bench's responses at its
# trimmed code. Returns the corners plotted, and the reason in reasonVar when there is none.
proc datasheet::response_plot {output index title path {reasonVar ""}} {
    variable run
    if {$reasonVar ne ""} {
        upvar 1 $reasonVar reason
    }
    set reason ""
    set folders [glob -nocomplain -type d -directory [file join $run spec thd] *]
    set points [ordered [lmap folder $folders {file tail $folder}]]
    set data [file rootname $path].dat
    set text ""
    set plotted {}
    foreach point $points {
        set file [file join $run spec thd $point response.ac]
        if {![file isfile $file]} {
            continue
        }
        lassign [measure::read_ac $file 3] freq vectors
        set vector [lindex $vectors $index]
        append text "# $point\n"
        foreach f $freq db [lmap value $vector {measure::Db $value}] phase [measure::UnwrappedPhase $vector] {
            append text "[expr {$f / 1e6}] $db $phase\n"
        }
        append text "\n\n"
        lappend plotted $point
    }
    file delete $path
    if {$plotted eq {}} {
        set reason "the run holds no responses of the thd bench"
        return {}
    }
    write_data $data $text
    set magnitude {}
    set phase {}
    foreach point $plotted number [lsearch -all $plotted *] {
        lappend magnitude "'$data' index $number using 1:2 with lines lw 2 title '$point'"
        lappend phase "'$data' index $number using 1:3 with lines lw 2 notitle"
    }
    gnuplot [join [list \
        "set terminal pngcairo noenhanced size 720,560 font 'sans,10'" \
        "set output '$path'" \
        "set multiplot layout 2,1 title '$title'" \
        "set lmargin at screen 0.1" \
        "set rmargin at screen 0.82" \
        "set logscale x" \
        "set xrange \[1:200\]" \
        "set xtics (1, 2, 5, 10, 20, 50, 100, 200)" \
        "set grid" \
        "set ylabel 'Gain (dB)'" \
        "set key outside right top" \
        "plot [join $magnitude {, }]" \
        "set xlabel 'Frequency (MHz)'" \
        "set ylabel 'Phase (deg)'" \
        "plot [join $phase {, }]" \
        "unset multiplot"] \n]
    file delete $data
    return $plotted
}

# f0 at the reset code and after calibration, at each corner (whole bench) and in each mismatch
# sample (spread bench). Returns the points plotted.
proc datasheet::calibration_plot {path {reasonVar ""}} {
    variable run
    variable lines
    if {$reasonVar ne ""} {
        upvar 1 $reasonVar reason
    }
    set reason ""
    set labels {}
    set before {}
    set after {}
    foreach {name store} {f0_uncal before f0 after} {
        foreach pair [row_values $name] {
            lassign $pair where value
            if {$where ni $labels} {
                lappend labels $where
            }
            dict set $store $where $value
        }
    }
    set labels [ordered $labels]
    dict for {point figures} [bench_runs $run spread] {
        regsub {^(\w+)_sample_(\d+)$} $point {\1 sample \2} label
        foreach {figure store} {f0_uncal_mhz before f0_mhz after} {
            if {[dict exists $figures $figure]} {
                if {$label ni $labels} {
                    lappend labels $label
                }
                dict set $store $label [lindex [dict get $figures $figure] end]
            }
        }
    }
    file delete $path
    if {$labels eq {}} {
        set reason "the run holds no f0 of the whole or the spread bench"
        return {}
    }
    set data [file rootname $path].dat
    set text ""
    foreach label $labels number [lsearch -all $labels *] {
        set row [list $number "\"$label\""]
        foreach store [list $before $after] {
            if {[dict exists $store $label]} {
                lappend row [dict get $store $label]
            } else {
                lappend row NaN
            }
        }
        append text "[join $row]\n"
    }
    write_data $data $text
    set limits {}
    if {[dict exists $lines [row_key f0]]} {
        foreach bound [limit_bounds [dict get $lines [row_key f0] limit]] {
            if {$bound ne ""} {
                lappend limits "$bound with lines dt 2 lc rgb 'gray40' notitle"
            }
        }
    }
    gnuplot [join [list \
        "set terminal pngcairo noenhanced size 720,400 font 'sans,10'" \
        "set output '$path'" \
        "set xrange \[-0.5:[expr {[llength $labels] - 0.5}]\]" \
        "set xtics rotate by -40" \
        "set grid ytics" \
        "set ylabel 'Bandpass f0 (MHz)'" \
        "set key outside right top" \
        "plot '$data' using 1:3:xtic(2) with points pt 6 ps 1.5 title 'reset code', '$data' using 1:4 with points pt 7 ps 1.5 title 'calibrated'[join [lmap limit $limits {string cat ", " $limit}] {}]"] \n]
    file delete $data
    return $labels
}

# Osc edges counted in each of the seven windows at tt: the whole bench on the transistors, and
# the cal bench on the model where the run has it. Returns the benches plotted.
proc datasheet::window_plot {path target {reasonVar ""}} {
    variable run
    if {$reasonVar ne ""} {
        upvar 1 $reasonVar reason
    }
    set reason ""
    set series {}
    foreach {bench title} {whole {transistors with the logic} cal {model with the logic}} {
        set runs [bench_runs $run $bench]
        if {![dict exists $runs tt]} {
            continue
        }
        set counts {}
        for {set step 1} {$step <= 7} {incr step} {
            if {[dict exists $runs tt window${step}_count]} {
                lappend counts [lindex [dict get $runs tt window${step}_count] end]
            }
        }
        if {[llength $counts] == 7} {
            lappend series $bench $title $counts
        }
    }
    file delete $path
    if {$series eq {}} {
        set reason "no bench of the run printed the seven window counts at tt"
        return {}
    }
    set data [file rootname $path].dat
    set text ""
    set plots {}
    set index 0
    foreach {bench title counts} $series {
        append text "# $bench\n"
        foreach count $counts step {1 2 3 4 5 6 7} {
            append text "$step $count\n"
        }
        append text "\n\n"
        lappend plots "'$data' index $index using 1:2 with linespoints lw 2 pt 7 title '$title'"
        incr index
    }
    write_data $data $text
    lappend plots "$target with lines dt 2 lc rgb 'gray40' title 'target, $target half-periods'"
    gnuplot [join [list \
        "set terminal pngcairo noenhanced size 640,360 font 'sans,10'" \
        "set output '$path'" \
        "set xrange \[0.5:7.5\]" \
        "set xtics 1" \
        "set grid" \
        "set xlabel 'Search step'" \
        "set ylabel 'Osc edges in the window'" \
        "set key top right" \
        "plot [join $plots {, }]"] \n]
    file delete $data
    return [lmap {bench title counts} $series {set bench}]
}

# THE DOCUMENT

proc datasheet::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |\n"
    }
    return $text
}

proc datasheet::corner_text {} {
    variable corners
    set parts {}
    dict for {name corner} $corners {
        set words [list "[dict get $corner vdd] V" "[dict get $corner temp] °C"]
        if {[dict exists $corner res]} {
            lappend words "[dict get $corner res] R and C"
        }
        lappend parts "$name ([join $words {, }])"
    }
    return [and_list $parts]
}

# Where the thd bench reads the highpass gain: 200 MHz, or the top of a response that ends
# lower
proc datasheet::highpass_frequency {} {
    variable run
    set tops {}
    foreach path [glob -nocomplain -directory [file join $run spec thd] */response.ac] {
        lappend tops [lindex [measure::read_wrdata $path] end 0]
    }
    if {$tops eq {}} {
        return "200 MHz, or the top of its response if lower"
    }
    set top [tcl::mathfunc::min {*}$tops]
    if {$top >= 0.999 * 200e6} {
        return "200 MHz"
    }
    return "the top of its response, [show [expr {$top / 1e6}]] MHz"
}

# Every line of the characteristics, in sections. Rows of the run that no section names are
# added at the end under their own description.
proc datasheet::characteristics {} {
    variable rows
    variable lines
    set sections {
        {Filter after calibration} {
            row f0 {Bandpass f0 after calibration}
            row function_tt {Bandpass f0 after calibration, main function at tt}
            row f0_uncal {Bandpass f0 at the reset code}
            row q {Bandpass Q after calibration}
            row osc_offset {Oscillation against the bandpass f0 at the trimmed code}
        }
        {Signal and noise} {
            row thd {Lowpass THD, 100 mVpp differential at 2 MHz}
            figure {thd in_thd1_mvpp mVpp} {Differential input for 1% lowpass THD at 2 MHz}
            figure {thd lp_thd1_mvpp mVpp} {Differential lowpass output swing at 1% THD at 2 MHz}
            figure {thd gain_lp_db dB} {Lowpass gain at 1 MHz}
            figure {thd gain_bp_db dB} {Bandpass gain at its peak}
            figure {thd gain_hp_db dB} HIGHPASS
            figure {thd noise_lp_uv {µV rms}} {Lowpass output noise, 10 kHz to 40 MHz}
            figure {thd noise_bp_uv {µV rms}} {Bandpass output noise, 10 kHz to 40 MHz}
            figure {thd noise_hp_uv {µV rms}} {Highpass output noise, 10 kHz to 40 MHz}
            figure {thd dr_db dB} {Dynamic range, lowpass at 1% THD over its noise}
        }
        {Supply, stability and start-up} {
            row idd {Supply current, filter mode}
            figure {whole idd_cal_ma mA} {Supply current, calibration mode, logic excluded}
            figure {thd vcm_v V} {vcm output}
            row cm_pm {Phase margin of every common-mode loop}
            row loop_pm {Phase margin of every other feedback loop}
            row startup {Power-up settling}
            row osc_start {Oscillation start in calibration mode}
        }
        {Calibration} {
            row cal_time {Calibration time, en to done}
            figure {whole done_us µs} {Calibration time, en to done, transistors}
            row final_bit {Final search decision from the model's code}
            row code_step_down {Count error after the 64 to 32 code step}
            row code_step_up {Count error after the 64 to 96 code step}
            row model_f0 {Model bandpass f0 against the transistors}
            figure {model q {} CORE} {Bandpass Q in the model bench, transistors}
            figure {model q_model {} model} {Bandpass Q in the model bench, model}
            difference {model q_model q} {Model bandpass Q against the transistors}
        }
        {Mismatch} {
            row q_mismatch {Bandpass Q at the calibrated code}
            row a_cal_mismatch {Calibration-mode shadow gain}
            row f0_sigma {f0 sigma over mean at the calibrated code}
            row f0_uncal_sigma {f0 sigma over mean at the reset code}
            row a_filter_sigma {Filter-mode shadow gain, sigma over mean}
            row a_cal_sigma {Calibration-mode shadow gain, sigma over mean}
        }
        {Logic} {
            row logic_bench {Self-checking calibration bench, wrong final codes}
            row logic_reset {Outputs unknown after reset}
            row logic_route {Routing and design-rule violations}
            row logic_setup {Worst setup slack, slow and fast corners}
            row logic_hold {Worst hold slack, slow and fast corners}
        }
    }
    set named {}
    set result {}
    foreach {section entries} $sections {
        set table {}
        foreach {kind key label} $entries {
            if {$label eq "HIGHPASS"} {
                set label "Highpass gain at [highpass_frequency]"
            }
            switch $kind {
                row {
                    lappend named [row_key $key]
                    lappend table [row_line $label $key]
                }
                figure {
                    lappend table [figure_line $label {*}$key]
                }
                difference {
                    lappend table [difference_line $label {*}$key]
                }
            }
        }
        lappend result $section $table
    }
    set others {}
    dict for {name entry} $rows {
        if {[row_key $name] ni $named && [dict exists $lines [row_key $name]]} {
            lappend others [row_line [row_key $name] $name]
        }
    }
    if {$others ne {}} {
        lappend result {Other rows} $others
    }
    return $result
}

proc datasheet::figure_link {title path} {
    return "!\[$title\](plots/[file tail $path])"
}

# SECTIONS

proc datasheet::status_text {} {
    variable report
    variable pending
    lassign [status $report $pending] words rows
    set text "## Status and limitations\n\n$words"
    if {$rows eq {}} {
        return "$text No item is open.\n\n"
    }
    append text " The open items follow, each with the first clause of its reason. The items that this run\
        missed come first, then the rest of the list in its own order. An item marked design note is\
        not a row of the specification but a note on the design or its flow.\n\n"
    append text [table {Item State Reason} $rows]
    return "$text\n"
}

proc datasheet::conditions_text {} {
    set text "## Operating conditions\n\n"
    append text "The host must keep the IP within these conditions. The third column gives what the benches of\
        this run applied, and a condition that was run at one value only is required at that value.\n\n"
    append text [table {Condition Required {In this run} From} [conditions]]
    append text "\nThe calibration counts the oscillation against the reference clock, so the calibrated f0 follows\
        the clock frequency one to one. A clock error therefore spends the margin of the calibrated f0 to its\
        limits, which it shares with the drift of f0 after calibration (see f0 over temperature).\n"
    return "$text\n"
}

proc datasheet::temperature_text {} {
    set text "### f0 over temperature\n\n"
    append text "The calibration holds its code until the next calibration, and at a fixed code f0 moves with\
        temperature and with the supply. The whole bench measures f0 at a fixed code only at the reset code,\
        in two corners that differ in temperature alone, so the drift below is taken at one supply and stands\
        as an estimate for the calibrated code, where no drift was run. The last line divides the least margin\
        of the calibrated f0 to its limits by that drift, so the temperature change it gives is an estimate\
        from the reset code and not a bound. The host should calibrate with its supply settled, again after\
        the supply has moved, and again before the temperature has moved that far from the last calibration\
        (less far when the reference clock is off 20 MHz).\n\n"
    append text [table {Parameter Value From} [temperature_rows]]
    return "$text\n"
}

proc datasheet::interface_text {plots rtl} {
    variable run
    variable corners
    variable core
    dict with rtl {}
    set text "## Calibration interface\n\n"
    append text "The host calibrates the filter after power-up and again when the temperature or the supply has\
        moved (see f0 over temperature). A calibration runs as follows:\n\n"
    append text "- rst_n low resets the logic at once. code returns to $TYPICAL_CODE, done and err go low and the\
        filter is in filter mode.\n"
    append text "- A rising edge of en starts a calibration, and en must stay high until done rises. en already high\
        when rst_n is released counts as a rising edge, so an IP held enabled through power-up calibrates once.\
        en low before done aborts the calibration, restores the code held before the edge and leaves done and\
        err low.\n"
    append text "- cal is internal and is shown in the diagram below. While it is high the input pair is switched\
        to vcm and the loop oscillates near f0, so every output carries the oscillation and no signal. The host\
        should ignore the outputs until done.\n"
    append text "- done rises $RESTORE_CYCLES reference cycles after cal falls, with filter mode restored at the new\
        code. The host then reads err and code\[6:0\]. err is high when a window counted under half the\
        target of $TARGET half-periods or the search ended at code 0 or 127, and the code must then not be\
        trusted.\n"
    append text "- After done the outputs filter the input again. done stays high until the next rising edge of en\
        or a reset. A warm start (warm high with code_in) runs only the final search step.\n\n"

    set source [file join $run spec whole tt timing.tran]
    if {![file isfile $source]} {
        return "${text}The timing diagram is missing, because the whole bench wrote no timing.tran at tt.\n\n"
    }
    set vdd [dict get $corners tt vdd]
    set events [timing_events $source $vdd]
    set from "whole bench, timing.tran at tt"
    set rows {}
    foreach {key label} {reset {rst_n rises} enable {en rises} cal {cal rises} cal_fall {cal falls} done {done rises}} {
        lappend rows [list $label "[format %.3f [expr {[dict get $events $key] * 1e6}]] µs" $from]
    }
    lappend rows [list {err at the end of the run} [expr {[dict get $events err] ? "high" : "low"}] $from]
    lappend rows [list {Oscillation in the first microsecond of cal} \
        "[show [expr {[dict get $events oscillation] / 1e6}]] MHz" $from]
    lappend rows [list {Bandpass peak-to-peak from done to the end of the run} \
        "[show [expr {[dict get $events settled] * 1e3}]] mV" $from]
    append text "The whole bench runs one calibration at tt on $core, with the logic. Its trace gives these\
        events:\n\n"
    append text [table {Event Value From} $rows]
    set path [file join $plots calibration_timing.png]
    timing_plot $path $events $source $vdd
    append text "\n[figure_link "Calibration at tt: logic, bandpass output and the first microsecond of cal" $path]\n\n"
    return $text
}

proc datasheet::document {runName output} {
    variable root
    variable core
    variable wires
    set plots [file join [file dirname $output] plots]
    file mkdir $plots
    set rtl [rtl_parameters [file join $root rtl situtune_cal.sv]]
    dict with rtl {}
    set step [expr {$SETTLE_CYCLES + $WINDOW_CYCLES + $HANDOVER_CYCLES}]
    set total [expr {$START_CYCLES + 7 * $step + $RESTORE_CYCLES}]

    set text "# SituTune datasheet\n\n"
    append text "## Description\n\n"
    append text "SituTune is a fully differential Gm-C biquad on SKY130 for the receive path of an optical-transceiver\
        controller, with lowpass, bandpass and highpass outputs. A summing follower (FD-CCII) forms the highpass\
        voltage from the input and the filter states, and two degenerated transconductors integrate it onto\
        grounded 1 pF MIM capacitors. A shadow transconductor feeds the bandpass back with gain A = gm·R, so Q is\
        set by the shadow gain and apart from f0.\n\n"
    append text "At the rising edge of en the logic raises the shadow gain until the loop oscillates near f0, counts the\
        oscillation against the 20 MHz reference clock and runs a seven-step successive-approximation search over\
        the transconductors' bias current. It then restores filter mode. The bandpass f0 is specified at 20 MHz\
        within 4% after calibration, over 1.62 to 1.98 V and -40 to 85 °C.\n\n"
    append text "This datasheet is generated by tcl/datasheet.tcl from the $runName and is not edited by hand.\
        Its figures are that run's specification table and values, and the figures that its benches printed.\n\n"
    append text [status_text]

    # PORTS
    set vcm [figure_line vcm thd vcm_v V]
    set vcmLevel [expr {[lindex $vcm 1] eq "missing" ? "near 1.15 V (not in this run)" :
        "[lindex $vcm 1] to [lindex $vcm 3] V over the corners"}]
    append text "## Ports\n\n"
    append text [table {Port Direction Description Level} [list \
        {{vdd, vss} supply {One domain for the analog and the logic} {1.62 to 1.98 V}} \
        {{inp, inn} input {Differential input from a driver of about 1 kΩ per side} {common mode at vcm}} \
        {{lpp/lpn, bpp/bpn, hpp/hpn} output {Filter outputs, each loaded by at most 50 fF of gate} {common mode at vcm}} \
        [list vcm output {Common-mode reference for the host} $vcmLevel] \
        {ibias input {Reference current} {10 µA, constant, into the pin}} \
        {clk input {Reference clock} {20 MHz, CMOS levels from vss to vdd}} \
        {rst_n input {Asynchronous reset, active low} {CMOS levels}} \
        {en input {Rising edge starts a calibration, low holds filter mode} {CMOS levels}} \
        {{warm, code_in[6:0]} input {Warm start, which loads code_in and runs only the final search step} {CMOS levels}} \
        [list {code[6:0]} output "Present code, $TYPICAL_CODE after reset" {CMOS levels}] \
        {done output {Calibration finished, filter mode restored} {CMOS levels}} \
        {err output {A window counted under half the target, or the search ended at code 0 or 127} {CMOS levels}} \
        {win output {The count window as the logic's counter sees it, for test} {CMOS levels}}]]
    append text "\n"
    append text [conditions_text]

    # CHARACTERISTICS
    append text "## Electrical characteristics\n\n"
    append text "The corners are [corner_text]. Minimum and maximum are taken over the corners, with the corner\
        named in parentheses, and typical is the figure at tt.\n\n"
    append text "The From column names what each bench simulated. In this run the core was simulated as $core. Its top\
        level is the netlist spice/core.spice as written, and [expr {$wires eq "extracted wire loads" ?
        "only the loads between its leaves come from the drawn core's extraction (spice/core_wires.spice)" :
        "the loads between its leaves are estimated"}]. The Status column keeps signoff's own words. The logic\
        runs as its RTL in co-simulation and draws no current, so neither supply current includes it.\n\n"
    append text "The noise is the .noise analysis at the filter-mode operating point and the trimmed code, with the\
        logic idle, integrated from 10 kHz to 40 MHz on each differential output. It includes the 1 kΩ source\
        resistance on each input. The input for 1% THD is found on the transistors by a search over the input\
        amplitude, and the dynamic range is the lowpass output swing at that input (in rms) over the lowpass\
        noise.\n\n"
    foreach {section entries} [characteristics] {
        append text "### $section\n\n"
        append text [table {Parameter Min Typ Max Unit Limit Status From} $entries]
        append text "\n"
    }
    append text [temperature_text]
    append text [interface_text $plots $rtl]

    # CALIBRATION
    append text "## Calibration sequence\n\n"
    append text "en passes a two-stage synchroniser, so cal rises two to three reference cycles after en. During\
        calibration the shadow gain is raised, the half-unit DAC cell is off, the input pair is switched to vcm\
        and the limiter is powered, while a kick of $KICK_CYCLES cycles starts the oscillation. Each step sets its\
        trial bit (64 first), kicks the loop for one cycle and counts both edges of osc. A count above\
        $TARGET half-periods clears the bit. The count is read a fixed $HANDOVER_CYCLES cycles after the window\
        closes, so the logic never waits on the oscillator.\n\n"
    append text [table {Phase {Reference cycles}} [list \
        [list Start $START_CYCLES] \
        [list "Seven steps of $SETTLE_CYCLES settle, $WINDOW_CYCLES count, $HANDOVER_CYCLES hand-over and decision" [expr {7 * $step}]] \
        [list Restore $RESTORE_CYCLES] \
        [list Total "$total ([format %.2f [expr {$total / 20.0}]] µs at 20 MHz)"]]]
    append text "\n"

    # PLOTS
    append text "## Plots\n\n"
    append text "### Responses at the trimmed code\n\n"
    append text "The thd bench writes each response from input to output at its trimmed code, on $core.\n\n"
    foreach {output index name} {lp 0 Lowpass bp 1 Bandpass hp 2 Highpass} {
        set path [file join $plots response_$output.png]
        set plotted [response_plot $output $index "$name, input to output, at the trimmed code" $path reason]
        if {$plotted eq {}} {
            append text "The [string tolower $name] response is missing, because $reason.\n\n"
        } else {
            append text "[figure_link "$name response at [join $plotted {, }]" $path]\n\n"
        }
    }

    append text "### f0 before and after calibration\n\n"
    set path [file join $plots calibration_f0.png]
    set plotted [calibration_plot $path reason]
    if {$plotted eq {}} {
        append text "The plot is missing, because $reason.\n\n"
    } else {
        append text "The corners come from the whole bench and the mismatch samples at tt from the spread bench, each\
            on $core and calibrated by the logic's search. The dashed lines are the f0 limits.\n\n"
        append text "[figure_link "f0 at the reset code and calibrated" $path]\n\n"
    }

    append text "### Q at three shadow gains\n\n"
    set path [file join $plots technique.png]
    if {[file isfile $path]} {
        append text "The recorded run *Bandpass at three servo settings of A* (`make technique`, schematic at tt and\
            code 30) sets afilt to 0.54, 1.08 and 1.22, which moves Q from 0.71 to 1.01\
            and 1.13, while f0 moves from 19.9 to 19.1 MHz through the follower's lag. It is not part of the\
            run above.\n\n"
        append text "[figure_link "Bandpass at three shadow gains" $path]\n\n"
    } else {
        append text "The plot is missing, because the recorded plot of `make technique` is not in the tree.\n\n"
    }

    append text "### Count windows of one calibration\n\n"
    set path [file join $plots calibration_windows.png]
    set plotted [window_plot $path $TARGET reason]
    if {$plotted eq {}} {
        append text "The plot is missing, because $reason.\n\n"
    } else {
        append text "Each search step counts the osc edges in its window against the target. The transistors run\
            in the whole bench on $core, and the model in the cal bench, both with the logic at tt.\n\n"
        if {"cal" ni $plotted} {
            append text "The model with the logic (cal bench) is not in this run, so only the transistors are shown.\n\n"
        }
        append text "[figure_link "Osc edges in each window at tt" $path]\n\n"
    }

    append text "## Layout\n\n"
    set images {}
    foreach leaf {core ota cmfb fdccii shadow capacitors dac bias limiter} {
        set path [file join $plots $leaf.png]
        if {[file isfile $path]} {
            lappend images [figure_link $leaf $path]
        } else {
            append text "The $leaf picture is missing from the tree.\n\n"
        }
    }
    if {$images ne {}} {
        append text "Every block is drawn from the kit's device generators, with common-centroid input pairs, a\
            common-centroid array of unit MIM capacitors and a common-centroid DAC array. The core's top level\
            places the filter's leaves in two rows about a shielded metal4 channel.\n\n"
        append text "[join $images " "]\n"
    }
    return $text
}

# COMMAND LINE

proc datasheet::main {arguments} {
    variable root
    variable pendingPath
    set output [file join $root doc datasheet.md]
    while {[lindex $arguments 0] in {--output --pending}} {
        set value [file normalize [lindex $arguments 1]]
        if {[lindex $arguments 0] eq "--output"} {
            set output $value
        } else {
            set pendingPath $value
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2 || [lindex $arguments 1] eq ""} {
        error "usage: datasheet.tcl \[--output FILE\] \[--pending FILE\] RUN_FOLDER RUN_NAME"
    }
    lassign $arguments folder runName
    load $folder
    set text [document $runName $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
