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
equal "log: figure count" [dict size $figures] 13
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
equal "core: placeholders of the ten drawn leaves" [datasheet::core_netlist [case datasheet_run]] {extracted leaves (C only)}
equal "core: no extracted leaf" [datasheet::core_netlist [case datasheet_garbled]] {schematic leaves}
equal "core: two extracted leaves" [datasheet::core_netlist [case datasheet_bare]] \
    {extracted leaves (C only) with cmfb_hp, fdccii, shadow, capacitors, dac, bias, limiter and drivers on the schematic}
equal "wires: the cw loads in a deck of the run" [datasheet::wire_loads [case datasheet_run]] {extracted wire loads}
equal "wires: a deck without them" [datasheet::wire_loads [case datasheet_bare]] {estimated wire loads}
equal "wires: no deck" [datasheet::wire_loads [case datasheet_garbled]] {estimated wire loads}

# SIGNOFF STATUS

set report [datasheet::read_report [case datasheet_run/report.json]]
equal "report: verdict" [dict get $report verdict] OPEN
equal "report: check states" [dict get $report checks] {lock pass drc n/a spec open}
equal "report: missed items" [lmap item [dict get $report missed] {lindex $item 0}] \
    {situtune:spec:osc_offset situtune:spec:final_bit}
equal "report: reason of a missed item" [lindex [dict get $report missed] 1 2] {the decide bench was not run in this case}
raises "report: no verdict" "*holds no verdict*" {
    datasheet::read_report [case datasheet_report_noverdict.json]
}
raises "report: cut short" "*not a signoff report*" {
    datasheet::read_report [case datasheet_report_garbled.json]
}
raises "report: a verdict that signoff never writes" "*unknown verdict 'SIGNED'*" {
    datasheet::read_report [case datasheet_report_verdict.json]
}
raises "report: missing" "*report.json is missing*" {
    datasheet::read_report [case datasheet_noreport/report.json]
}

set pending [datasheet::read_pending [case datasheet_pending.txt]]
equal "pending: rows without the comment" [llength $pending] 6
equal "pending: key and reason" [lindex $pending 1] {situtune:spec:final_bit {the decide bench was not run in this case}}
raises "pending: a key without its reason" "*line 2: situtune:spec:osc_offset has no reason*" {
    datasheet::read_pending [case datasheet_pending_garbled.txt]
}
equal "reason: first clause" [datasheet::brief_reason "the outputs are returned to vcm; the current is not checked"] \
    {the outputs are returned to vcm}
equal "reason: first sentence" [datasheet::brief_reason "runs 13.89% under f0. The calibration takes it up"] {runs 13.89% under f0}
equal "reason: cut to its words" [datasheet::brief_reason "one two three four five" 3] "one two three …"
equal "covers: a star" [datasheet::covers situtune:spec:* situtune:spec:osc_offset] 1
equal "covers: another configuration" [datasheet::covers crossings:spec:osc_offset situtune:spec:osc_offset] 0
equal "covers: brackets are plain" [datasheet::covers {situtune:timing:setup[1]} {situtune:timing:setup[1]}] 1

lassign [datasheet::status $report $pending] words rows
equal "status: open is not signed off" [string match "*SIGNOFF OPEN. The IP is not signed off.*(in the spec check)*" $words] 1
equal "status: missed items first, then the list's order" [lmap row $rows {lindex $row 0}] \
    {situtune:spec:osc_offset situtune:spec:final_bit Z_outputs crossings:spec:osc_offset situtune:spec:q_mismatch long_reason}
equal "status: states" [lmap row $rows {lindex $row 1}] \
    {{missed, open} {missed, open} {design note} {crossings configuration} {not missed in this run} {design note}}
equal "status: a trimmed reason" [lindex $rows 0 2] \
    {the oscillation runs 11.30% (ff_cold) to 13.45% (ss_hot) under the bandpass f0 at the trimmed code}
set passing [dict create name situtune verdict PASS not_run {} checks {lock pass spec pass} missed {}]
equal "status: pass is signed off" [string match "*SIGNOFF PASS. *so the IP is signed off*" [lindex [datasheet::status $passing {}] 0]] 1
set failing [dict create name situtune verdict FAIL not_run {} checks {lock pass spec fail lvs error} \
    missed {{situtune:spec:f0 {19.1 MHz at ss_hot} {}}}]
lassign [datasheet::status $failing {}] words rows
equal "status: fail names its checks" [string match "*not signed off, because spec and lvs failed.*" $words] 1
equal "status: a miss with no open row" $rows {{situtune:spec:f0 missed {19.1 MHz at ss_hot}}}
set partial [dict create name situtune verdict PARTIAL not_run {lvs drc} checks {spec pass} missed {}]
equal "status: partial names what it left out" \
    [string match "*not signed off, because the run left out lvs and drc.*" [lindex [datasheet::status $partial {}] 0]] 1

equal "reasons: a missed row's open item" [dict get [datasheet::reasons $report $pending] final_bit] \
    {the decide bench was not run in this case}
equal "reasons: a row of the list" [dict get [datasheet::reasons $passing $pending] q_mismatch] \
    {a row that nothing fails under in this case | kept to show its state}
equal "reasons: another configuration's row" [datasheet::reasons $passing {{crossings:spec:osc_offset {at ss, 1.62 V}}}] {}
equal "reasons: the report's text without an open item" [datasheet::reasons $failing {}] {f0 {19.1 MHz at ss_hot}}

# TEMPERATURE

near "drift: falling with temperature" [datasheet::drift 16.0 -40 12.9 85] [expr {-3.1 / 14.45 / 125 * 100}] 1e-9
near "drift: rising with temperature" [datasheet::drift 12.9 -40 16.0 85] [expr {3.1 / 14.45 / 125 * 100}] 1e-9
raises "drift: one temperature" "*no drift*" {
    datasheet::drift 16.0 27 12.9 27
}
set low [expr {100.0 * 0.35 / 19.55}]
equal "margin: low side first" [lrange [datasheet::least_margin {{ss_cold 19.55} {tt 19.9} {ff_cold 20.12}} 19.2 20.8] 1 2] {ss_cold 19.55}
near "margin: low side" [lindex [datasheet::least_margin {{ff_cold 20.12} {tt 19.9} {ss_cold 19.55}} 19.2 20.8] 0] $low 1e-9
equal "margin: high side" [lrange [datasheet::least_margin {{tt 19.5} {ss_hot 20.7}} 19.2 20.8] 1 2] {ss_hot 20.7}
near "margin: outside the limits" [lindex [datasheet::least_margin {{tt 19.5} {ss_hot 20.9}} 19.2 20.8] 0] [expr {-10.0 / 20.9}] 1e-9

# CONDITIONS

near "spice value: micro" [datasheet::spice_value 10u] 1e-5 1e-18
near "spice value: mega before milli" [datasheet::spice_value 1meg] 1e6 1e-6
near "spice value: femto" [datasheet::spice_value 50f] 5e-14 1e-27
near "spice value: plain" [datasheet::spice_value 50] 50 1e-12
raises "spice value: a word" "*not a SPICE number*" {
    datasheet::spice_value vdd
}

# THD GAINS
# A biquad at 20 MHz with Q = 1, whose sweep stops under 200 MHz

set freq {}
set vectors {{} {} {}}
for {set i 0} {$i <= 230} {incr i} {
    set f [expr {1e6 * pow(10.0, $i / 100.0)}]
    set w [expr {$f / 20e6}]
    set den [expr {(1.0 - $w * $w) ** 2 + $w * $w}]
    set low [list [expr {(1.0 - $w * $w) / $den}] [expr {-$w / $den}]]
    lappend freq $f
    lset vectors 0 end+1 $low
    lset vectors 1 end+1 [list [expr {$w * $w / $den}] [expr {$w * (1.0 - $w * $w) / $den}]]
    lset vectors 2 end+1 [list [expr {-$w * $w * [lindex $low 0]}] [expr {-$w * $w * [lindex $low 1]}]]
}
lassign [thd::gains $freq $vectors] lowpass bandpass highpass top
near "gains: lowpass at 1 MHz" $lowpass [expr {-10.0 * log10(0.9975 ** 2 + 0.0025)}] 1e-9
near "gains: bandpass peak" $bandpass 0.0 0.01
near "gains: highpass at the sweep's top" $highpass \
    [expr {10.0 * log10(pow($top / 20e6, 4) / ((1.0 - pow($top / 20e6, 2)) ** 2 + pow($top / 20e6, 2)))}] 1e-3
near "gains: the sweep's top" $top [expr {1e6 * pow(10.0, 2.3)}] 1.0
lset vectors 2 [lmap point [lindex $vectors 2] {lmap part $point {expr {$part / 2.0}}}]
near "gains: highpass at half the level" [lindex [thd::gains $freq $vectors] 2] [expr {$highpass - 20.0 * log10(2.0)}] 1e-6

# LINES OF THE TABLE

set datasheet::pendingPath [case datasheet_pending.txt]
datasheet::load [case datasheet_run]
set core {extracted leaves (C only) in a schematic top level with extracted wire loads}
equal "line: figure of a bench absent from the run" [lindex [datasheet::figure_line counts cal window1_count {}] 6] \
    "missing, because the run has no cal bench"
equal "line: figure over corners" [datasheet::figure_line input thd in_thd1_mvpp mVpp] \
    [list input {209.2 (ss_cold)} 260.9 260.9 mVpp reported {missing at ff_cold (no command log)} $core]
equal "line: row over corners" [datasheet::row_line f0 f0] \
    [list f0 {19.55 (ss_cold)} 19.9 {20.12 (ff_cold)} MHz {19.2 to 20.8} {met on the schematic} "$core, with the logic"]
equal "line: a figure missing at one corner" [lrange [datasheet::figure_line idd whole idd_cal_ma mA] 1 6] \
    {{1.12 (ss_cold)} 1.31 1.31 mA reported {missing at ss_hot}}
equal "line: model Q against the transistors" [datasheet::difference_line dq model q_model q] \
    [list dq -5 -5 {6 (ss_cold)} % reported measured "model against $core"]
equal "line: the model's side of a comparison" [lindex [datasheet::figure_line qm model q_model {} model] 7] model
equal "line: the transistors' side of a comparison" [lindex [datasheet::figure_line qt model q {} CORE] 7] $core
equal "line: a difference with no figure" [lindex [datasheet::difference_line dq model q_model q_none] 6] \
    "missing, because the model bench printed no q_model or q_none at ss_cold, tt"
equal "origin: the limiter's own deck" [datasheet::origin limiter_duty] {limiter_duty deck on extracted leaves (C only)}
equal "origin: logic" [datasheet::origin flow] logic
equal "origin: model" [datasheet::origin cal] {model with the logic}
equal "highpass: no response in the run" [datasheet::highpass_frequency] {200 MHz, or the top of its response if lower}

equal "temperature: the corner pair" [datasheet::temperature_pair] {ss_cold ss_hot}
set temperature [datasheet::temperature_rows]
equal "temperature: drift" [lindex $temperature 2 1] {-0.172 %/°C}
equal "temperature: least margin" [lindex $temperature 3 1] {1.79 % (19.55 MHz at ss_cold)}
equal "temperature: change that spends it" [lindex $temperature 4 1] {10.4 °C}

set conditions [datasheet::conditions]
proc condition {rows name} {
    set index [lsearch -exact -index 0 $rows $name]
    return [expr {$index < 0 ? {} : [lindex $rows $index]}]
}
equal "conditions: supply" [lrange [condition $conditions Supply] 1 2] {{1.62 to 1.98 V} {1.62, 1.8 and 1.98 V}}
equal "conditions: clock edges as driven" [lindex [condition $conditions {Reference clock levels}] 2] \
    {0 V to vdd with 1 ns rise and 2 ns fall, through 50 Ω and sky130_fd_sc_hd__buf_2}
equal "conditions: clock frequency" [lrange [condition $conditions {Reference clock frequency}] 1 3] \
    {{20 MHz} {20 MHz} {whole bench, whole/tt/calibrate.sp}}
equal "conditions: clock tolerance from the least margin of f0" [lrange [condition $conditions {Reference clock tolerance}] 1 2] \
    {{within ±1.79 %, less the drift of f0 since calibration} {calibrated f0 1.79 % inside its limits (19.55 MHz at ss_cold)}}
equal "conditions: ibias" [lrange [condition $conditions {ibias current}] 1 3] \
    {{10 µA into the pin} {10 µA from vdd, constant} {idd bench, idd/tt/idd.sp}}
equal "conditions: ibias compliance, headroom at the lower supply, not the higher pin" \
    [lrange [condition $conditions {ibias compliance}] 1 2] \
    {{10 µA with the pin at 0.7 to 0.75 V, at least 0.92 V under vdd} {pin at 0.7 V (ss_hot) to 0.75 V (tt), 0.92 V under vdd (ss_hot)}}
set kept $datasheet::values
set datasheet::values {{f0 tt 20.9 MHz schematic}}
equal "conditions: no clock tolerance with f0 outside its limits" [lrange [condition [datasheet::clock_rows] {Reference clock tolerance}] 1 2] \
    {none {calibrated f0 outside its limits (20.9 MHz at tt)}}
set datasheet::values {}
equal "conditions: clock tolerance without f0" [lrange [condition [datasheet::clock_rows] {Reference clock tolerance}] 1 2] \
    {missing {missing, because row f0 is not in this run}}
set datasheet::values $kept

set single [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] situtune_single_[pid]]
file delete -force $single
file copy [case datasheet_run] $single
file delete -force [file join $single spec idd ss_hot]
set datasheet::run $single
equal "conditions: ibias compliance from one corner" [lrange [lindex [datasheet::bias_rows] 1] 1 2] \
    {{10 µA with the pin at 0.75 V, 1.05 V under vdd} {pin at 0.75 V and 1.05 V under vdd, at tt only}}
set datasheet::run [case datasheet_run]
file delete -force $single
equal "conditions: input common mode" [lrange [condition $conditions {Input common mode}] 1 2] \
    {vcm {vcm through 1 kΩ on each input}}
equal "conditions: load" [lrange [condition $conditions {Output load}] 1 2] \
    {{at most 50 fF on each output and on vcm} {50 fF on each output and on vcm}}

# CALIBRATION TIMING
# The trace in the case: rst_n at 0.2 us, en at 0.4 us, cal from 0.5 to 2 us with a 17 MHz
# oscillation of 120 mVpp, done at 2.1 us, and 1 mVpp after cal

set events [datasheet::timing_events [case datasheet_run/spec/whole/tt/timing.tran] 1.8]
foreach {key expected} {reset 0.2e-6 enable 0.4e-6 cal 0.5e-6 cal_fall 2e-6 done 2.1e-6} {
    near "timing: $key" [dict get $events $key] $expected 1e-9
}
equal "timing: err low" [dict get $events err] 0
near "timing: oscillation" [dict get $events oscillation] 17e6 0.02e6
near "timing: after done" [dict get $events settled] 1e-3 1e-9
raises "timing: a row short of its columns" "*columns*" {
    datasheet::timing_events [case datasheet_timing_garbled.tran] 1.8
}
raises "timing: missing" "*missing*" {
    datasheet::timing_events [case datasheet_bare/spec/whole/tt/timing.tran] 1.8
}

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
if {[catch {exec tclsh $script --output $output --pending [case datasheet_pending.txt] [file join $work run] "test run" 2>@1} message]} {
    fail "document: generated" $message
} else {
    pass
    set channel [open $output]
    set text [read $channel]
    close $channel
    contains "document: run named" $text "generated by tcl/datasheet.tcl from the test run"
    contains "document: f0 over corners" $text \
        "| Bandpass f0 after calibration | 19.55 (ss_cold) | 19.9 | 20.12 (ff_cold) | MHz | 19.2 to 20.8 | met on the schematic | $core, with the logic |"
    contains "document: Q with its worst corner" $text "| 0.976 (ss_cold) | 1 | 1.063 (ss_hot) |"
    contains "document: mismatch samples" $text "| 0.94 | 1.005 | 1.07 |"
    contains "document: statistic" $text "|  | 0.0106 |  |  | at most 0.01 | missed on the schematic (stretch) |"
    contains "document: row not measured" $text "| Final search decision from the model's code | missing |"
    contains "document: noise over corners" $text "| Lowpass output noise, 10 kHz to 40 MHz | 733.9 (ss_cold) | 833.2 | 833.2 |"
    contains "document: figure missing at a corner" $text "| 40.43 | 40.43 | 40.43 | dB | reported | missing at ff_cold (no command log), ss_cold |"
    contains "document: row absent from the run" $text "| missing, because row code_step_down is not in this run |"
    contains "document: a missing row's pending reason" $text "| at least 1 | missing, because the decide bench was not run in this case |"
    contains "document: not signed off" $text "Signoff ended this run with SIGNOFF OPEN. The IP is not signed off."
    contains "document: first open item" $text "| Item | State | Reason |\n|---|---|---|\n| situtune:spec:osc_offset | missed, open |"
    contains "document: an escaped bar in a reason" $text "in this case \\| kept to show its state |"
    contains "document: output swing at 1% THD" $text "| Differential lowpass output swing at 1% THD at 2 MHz | 198.1 (ss_cold) | 247.5 | 247.5 | mVpp |"
    contains "document: highpass gain at the response's top" $text "| Highpass gain at the top of its response, 199.5 MHz | 0.29 (ss_cold) | 0.3534 |"
    contains "document: bandpass gain" $text "| Bandpass gain at its peak | -1.02 (ss_cold) | -0.7354 | -0.7354 | dB |"
    contains "document: supply current in calibration" $text "| Supply current, calibration mode, logic excluded | 1.12 (ss_cold) | 1.31 | 1.31 | mA |"
    contains "document: model Q" $text "| Bandpass Q in the model bench, model | 0.969 | 0.969 | 1.007 (ss_cold) |"
    contains "document: temperature" $text "| Temperature change that spends the least margin | 10.4 °C | margin over drift |"
    contains "document: operating conditions" $text "| Output load | at most 50 fF on each output and on vcm | 50 fF on each output and on vcm | idd bench, idd/tt/idd.sp |"
    contains "document: calibration events" $text "| done rises | 2.100 µs | whole bench, timing.tran at tt |"
    contains "document: oscillation" $text "| Oscillation in the first microsecond of cal | 17 MHz |"
    contains "document: calibration total" $text "| Total | 1106 (55.30 µs at 20 MHz) |"
    contains "document: model counts absent" $text "The model with the logic (cal bench) is not in this run"
    contains "document: technique picture absent" $text "missing, because the recorded plot of `make technique` is not in the tree"
    foreach plot {response_lp response_bp response_hp calibration_f0 calibration_windows calibration_timing} {
        set path [file join $work doc plots $plot.png]
        equal "document: plot $plot" [expr {[file isfile $path] && [file size $path] > 1000}] 1
    }
    equal "document: no data file left" [glob -nocomplain -directory [file join $work doc plots] *.dat] {}
}

# A signed-off run without the trace, idd_cal_ma, the decks, the wire loads or open items
set output [file join $work bare datasheet.md]
if {[catch {exec tclsh $script --output $output --pending [file join $work none] [case datasheet_bare] "bare run" 2>@1} message]} {
    fail "bare document: generated" $message
} else {
    pass
    set channel [open $output]
    set text [read $channel]
    close $channel
    contains "bare document: signed off" $text "Signoff ended this run with SIGNOFF PASS. Every check passed"
    contains "bare document: no open item" $text "No item is open."
    contains "bare document: estimated wire loads" $text \
        "limiter and drivers on the schematic, in a schematic top level with estimated wire loads."
    contains "bare document: no timing trace" $text \
        "The timing diagram is missing, because the whole bench wrote no timing.tran at tt."
    contains "bare document: no supply current in calibration" $text \
        "| Supply current, calibration mode, logic excluded | missing |  |  | mA | reported | missing, because the whole bench printed no idd_cal_ma at tt |"
    contains "bare document: no drift" $text "missing, because the whole bench printed no f0_uncal_mhz at ss_cold"
    contains "bare document: no clock deck" $text "| Reference clock | 20 MHz | missing, because no deck of the whole bench"
    contains "bare document: clock tolerance without the clock's deck" $text \
        "| Reference clock tolerance | within ±3.52 %, less the drift of f0 since calibration |"
    contains "bare document: no ibias figure" $text "| ibias compliance | missing | missing, because the run has no idd bench |  |"
    contains "bare document: no model Q" $text \
        "| Model bandpass Q against the transistors | missing |  |  | % | reported | missing, because the run has no model bench |"
    equal "bare document: no timing plot" [file exists [file join $work bare plots calibration_timing.png]] 0
}

foreach {folder pattern} {
    datasheet_novalues {*values.csv is missing*}
    datasheet_garbled {*line 6: garbled*}
    datasheet_noreport {*report.json is missing*}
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
