#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl datasheet.tcl]
source [file join $root benches thd.tcl]

source [file join $root tests harness.tcl]

proc contains {name text part} {
    if {[string first $part $text] < 0} {
        fail $name "no '$part' in the text"
    } else {
        pass
    }
}

# SPECIFICATION TABLE

set table [datasheet::read_table [case datasheet_table_bar.md]]
equal "table: rows" [llength $table] 2
equal "table: escaped bar kept in its cell" [dict get [lindex $table 0] row] {Differential gain |d/bp| at 1 MHz}
equal "table: limit after the escaped bar" [dict get [lindex $table 0] limit] {at least 0.8, at most 0.95}
equal "table: empty unit" [dict get [lindex $table 0] unit] {}
equal "table: status" [dict get [lindex $table 1] status] met
raises "table: a line one cell short" "*7 cells instead of 8*" {
    datasheet::read_table [case datasheet_table_short.md]
}
raises "table: a word for a number" "*worst is not a number*" {
    datasheet::read_table [case datasheet_table_word.md]
}
raises "table: values.csv read as the table" "*not the header*" {
    datasheet::read_table [case datasheet_run/spec/values.csv]
}
raises "table: missing" "*missing*" {
    datasheet::read_table [case datasheet_novalues/spec/no_table.md]
}

# VALUES

set values [datasheet::read_values [case datasheet_run/spec/values.csv]]
equal "values: count" [llength $values] 14
equal "values: first" [lindex $values 0] {f0 ff_cold 20.12 MHz schematic}
equal "values: quoted where" [lindex $values 11 1] {tt, sigma/mean of 2 samples}
raises "values: a line one field short" "*line 6: garbled*" {
    datasheet::read_values [case datasheet_garbled/spec/values.csv]
}
raises "values: NaN" "*garbled*" {
    datasheet::read_values [case datasheet_values_nan.csv]
}
raises "values: an open quote" "*garbled*" {
    datasheet::read_values [case datasheet_values_quote.csv]
}
raises "values: header without the netlist" "*not the header*" {
    datasheet::read_values [case datasheet_values_header.csv]
}
raises "values: missing" "*missing*" {
    datasheet::read_values [case datasheet_novalues/spec/values.csv]
}

# COMMAND LOGS

set figures [datasheet::read_figures [case datasheet_run/spec/thd/ss_cold/command.log]]
equal "log: a figure" [dict get $figures noise_lp_uv] 733.9
equal "log: messages are not figures" [dict exists $figures thd:] 0
equal "log: figure count" [dict size $figures] 10
raises "log: a figure with a unit" "*thd_pct is not a number*" {
    datasheet::read_figures [case datasheet_log_garbled.txt]
}
set runs [datasheet::bench_runs [case datasheet_run] thd failures]
equal "bench runs: points with a log" [lsort [dict keys $runs]] {ss_cold tt}
equal "bench runs: a point without its log" $failures {ff_cold {no command log}}

# PICKING

equal "pick: low first" [datasheet::pick {{ss_cold 19.55} {tt 19.9} {ff_cold 20.12}}] {19.55 ss_cold 19.9 20.12 ff_cold}
equal "pick: high first" [datasheet::pick {{ff_cold 20.12} {tt 19.9} {ss_cold 19.55}}] {19.55 ss_cold 19.9 20.12 ff_cold}
equal "pick: negative values" [datasheet::pick {{tt -13.9} {ss_cold -12.8} {ff_cold -15.4}}] {-15.4 ff_cold -13.9 -12.8 ss_cold}
equal "pick: no tt" [datasheet::pick {{ss_hot 2} {ff_cold 1}}] {1 ff_cold {} 2 ss_hot}
raises "pick: nothing" "*empty*" {
    datasheet::pick {}
}
near "mean of the samples" [datasheet::mean {{{tt sample 1} 1.07} {{tt sample 2} 0.94}}] 1.005 1e-9
equal "limit: both ends" [datasheet::limit_text {at least 19.2, at most 20.8}] {19.2 to 20.8}
equal "limit: negative ends" [datasheet::limit_bounds {at least -15.62, at most -13.62}] {-15.62 -13.62}
equal "limit: upper end" [datasheet::limit_bounds {at most 2}] {{} 2}
equal "limit: none" [datasheet::limit_text {no limit}] reported

# CONFIGURATION AND RTL

set config [datasheet::read_config signoff/situtune.toml]
set names [lmap entry [dict get $config spec] {dict get $entry name}]
equal "config: a locked row through the include" [expr {"thd" in $names}] 1
equal "config: an own row" [expr {"osc_offset" in $names}] 1
equal "config: corners" [lmap entry [dict get $config corner] {dict get $entry name}] {tt ss_hot ss_cold ff_cold}
set parameters [datasheet::rtl_parameters [file join $root rtl situtune_cal.sv]]
equal "rtl: window" [dict get $parameters WINDOW_CYCLES] 128
equal "core: placeholders of the ten drawn leaves" [datasheet::core_netlist [case datasheet_run]] {extracted core}
equal "core: no extracted leaf" [datasheet::core_netlist [case datasheet_garbled]] schematic

# LINES OF THE TABLE

datasheet::load [case datasheet_run]
equal "line: figure of a bench absent from the run" [lindex [datasheet::figure_line counts cal window1_count {}] 6] \
    "missing: the run has no cal bench"
equal "line: figure over corners" [datasheet::figure_line input thd in_thd1_mvpp mVpp] \
    {input {209.2 (ss_cold)} 260.9 260.9 mVpp reported {missing at ff_cold (no command log)} {extracted core}}
equal "line: row over corners" [datasheet::row_line f0 f0] \
    {f0 {19.55 (ss_cold)} 19.9 {20.12 (ff_cold)} MHz {19.2 to 20.8} {met on the schematic} {extracted core with the logic}}

# THD LEVEL SEARCH
# THD of k·level^n with a swing 2% under the level, so each known answer is exact in log-log.

proc power_law {k exponent level} {
    return [list [expr {$k * pow($level, $exponent)}] [expr {0.98 * $level}]]
}
lassign [thd::level_search {power_law 1.5e-5 2.0} 1.0 {{100.0 0.15 98.0}} 4] level swing runs
near "level search: square law" $level [expr {sqrt(1.0 / 1.5e-5)}] 0.01
near "level search: swing at the level" $swing [expr {0.98 * sqrt(1.0 / 1.5e-5)}] 0.01
set k [expr {0.1 / 1e6}]
lassign [thd::level_search [list power_law $k 3.0] 1.0 {{100.0 0.1 98.0}} 4] level swing runs
near "level search: cubic law" $level [expr {100.0 * pow(10.0, 1.0 / 3.0)}] 0.01
lassign [thd::level_search {power_law 1e-4 2.0} 1.0 {{300.0 9.0 294.0}} 4] level swing runs
near "level search: from above the target" $level 100.0 0.01
equal "level search: a start on the target runs nothing" \
    [lindex [thd::level_search {power_law 1e-4 2.0} 1.0 {{100.0 1.0 98.0} {50.0 0.25 49.0}} 4] 2] 0
raises "level search: no bracket within the runs" "*no bracket*" {
    thd::level_search {power_law 1e-12 2.0} 1.0 {{100.0 1e-8 98.0}} 3
}
raises "level search: the largest level stays under the target" "*largest level*" {
    thd::level_search {power_law 1e-12 2.0} 1.0 {{100.0 1e-8 98.0}} 6 0.03 1600.0
}
raises "level search: THD falling with the level" "*falls*" {
    thd::level_search {power_law 1e-4 2.0} 1.0 {{100.0 2.0 98.0} {200.0 0.5 196.0}} 4
}

# NOISE AND DYNAMIC RANGE

set channel [open [case datasheet_noise_shares.txt]]
set shares [read $channel]
close $channel
lassign [thd::poly_share $shares 1e-3] share parts
near "poly share: bodies and heads only" $share 14.0 1e-9
equal "poly share: parts" $parts 3
equal "poly share: no poly resistor" [thd::poly_share "onoise_total_rinp = 5e-05\n" 1e-3] {0.0 0}
raises "poly share: no output noise" "*output noise*" {
    thd::poly_share $shares 0.0
}
near "dynamic range: 1 V rms over 1 mV" [thd::dynamic_range [expr {2000.0 * sqrt(2.0)}] 1e-3] 60.0 1e-9
near "dynamic range: 100 mVpp over 100 uV" [thd::dynamic_range 100.0 100e-6] [expr {20.0 * log10(353.553)}] 1e-4
raises "dynamic range: no noise" "*noise 0*" {
    thd::dynamic_range 100.0 0
}

# WHOLE DOCUMENT
# The run in the cases has every kind of line: rows at corners, a statistic, mismatch
# samples, a row not measured, and thd figures missing at one corner and absent from another.

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] situtune_datasheet_[pid]]
file delete -force $work
file mkdir $work
file copy [case datasheet_run] [file join $work run]
set channel [open [file join $work run spec thd tt response.ac] w]
for {set i 0} {$i <= 23} {incr i} {
    set f [expr {1e6 * pow(10.0, $i / 10.0)}]
    set w [expr {$f / 20e6}]
    set den [expr {(1.0 - $w * $w) ** 2 + $w * $w}]
    set lowRe [expr {(1.0 - $w * $w) / $den}]
    set lowIm [expr {-$w / $den}]
    set bandRe [expr {$w * $w / $den}]
    set bandIm [expr {$w * (1.0 - $w * $w) / $den}]
    set highRe [expr {-$w * $w * $lowRe}]
    set highIm [expr {-$w * $w * $lowIm}]
    puts $channel "$f $lowRe $lowIm $f $bandRe $bandIm $f $highRe $highIm"
}
close $channel

set output [file join $work doc datasheet.md]
set script [file join $root tcl datasheet.tcl]
if {[catch {exec tclsh $script --output $output [file join $work run] "test run" 2>@1} message]} {
    fail "document: generated" $message
} else {
    pass
    set channel [open $output]
    set text [read $channel]
    close $channel
    contains "document: run named" $text "generated by tcl/datasheet.tcl from the test run"
    contains "document: f0 over corners" $text \
        "| Bandpass f0 after calibration | 19.55 (ss_cold) | 19.9 | 20.12 (ff_cold) | MHz | 19.2 to 20.8 | met on the schematic | extracted core with the logic |"
    contains "document: Q with its worst corner" $text "| 0.976 (ss_cold) | 1 | 1.063 (ss_hot) |"
    contains "document: mismatch samples" $text "| 0.94 | 1.005 | 1.07 |"
    contains "document: statistic" $text "|  | 0.0106 |  |  | at most 0.01 | missed on the schematic (stretch) |"
    contains "document: row not measured" $text "| Final search decision from the model's code | missing |"
    contains "document: noise over corners" $text "| Lowpass output noise, 10 kHz to 40 MHz | 733.9 (ss_cold) | 833.2 | 833.2 |"
    contains "document: figure missing at a corner" $text "| 40.43 | 40.43 | 40.43 | dB | reported | missing at ff_cold (no command log), ss_cold |"
    contains "document: row absent from the run" $text "| missing: row code_step_down is not in this run |"
    contains "document: calibration total" $text "| Total | 1106 (55.30 µs at 20 MHz) |"
    contains "document: model counts absent" $text "The model with the logic (cal bench) is not in this run"
    contains "document: technique picture absent" $text "missing, because the recorded plot of `make technique` is not in the tree"
    foreach plot {response_lp response_bp response_hp calibration_f0 calibration_windows} {
        set path [file join $work doc plots $plot.png]
        equal "document: plot $plot" [expr {[file isfile $path] && [file size $path] > 1000}] 1
    }
    equal "document: no data file left" [glob -nocomplain -directory [file join $work doc plots] *.dat] {}
}

foreach {folder pattern} {
    datasheet_novalues {*values.csv is missing*}
    datasheet_garbled {*line 6: garbled*}
} {
    set status [catch {exec tclsh $script --output [file join $work $folder.md] [case $folder] "test run" 2>@1} message]
    equal "document from $folder: fails" $status 1
    if {![string match $pattern $message]} {
        fail "document from $folder: message" $message
    } else {
        pass
    }
    equal "document from $folder: nothing written" [file exists [file join $work $folder.md]] 0
}

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
