#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl headroom.tcl]
source [file join $root tcl record.tcl]

source [file join $root tests harness.tcl]

proc contains {name text part} {
    if {[string first $part $text] < 0} {
        fail $name "no '$part' in the text"
    } else {
        pass
    }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# DEVICE LIST

set subckts [headroom::parse [slurp [case headroom_netlist.spice]]]
equal "parse: subcircuits" [lsort [dict keys $subckts]] {pair shadow sky130_fd_sc_hd__inv_1 top}
equal "parse: ports stop at parameters" [dict get $subckts shadow ports] {vdd vss in out vg en}
equal "parse: params: keyword" [dict get $subckts top ports] {vdd vss inp inn outp outn en}
equal "parse: instance on a continued line" [lindex [dict get $subckts pair instances] 0] \
    {xa {outn inp tail vss} sky130_fd_pr__nfet_01v8_lvt}

set devices [headroom::flatten $subckts {xdut {vdd vss a b c d e} top} logic]
set byPath [dict create]
foreach device $devices {
    dict set byPath [dict get $device path] $device
}
equal "flatten: device count" [llength $devices] 10
equal "flatten: kit-cell output is a logic net" $logic xdut.enb
equal "flatten: ngspice name" [dict get $byPath xdut.xpair.xa name] m.xdut.xpair.xa.msky130_fd_pr__nfet_01v8_lvt
equal "flatten: nets through two levels" [dict get $byPath xdut.xpair.xa g] a
equal "flatten: local net of the parent" [dict get $byPath xdut.xpair.xa s] xdut.t
equal "flatten: block" [dict get $byPath xdut.xpair.xb block] pair
equal "flatten: upper-case instance lowered" [dict exists $byPath xdut.xshadow.xsrc] 1
equal "flatten: resistor is not a device" [dict exists $byPath xdut.xpair.xr] 0

set classes {}
foreach path [lsort [dict keys $byPath]] {
    lappend classes $path [headroom::structure [dict get $byPath $path] {vdd vss} $logic]
}
equal "structure of every device" $classes [list {*}{
    xdut.xbiasdiode active xdut.xdrv.x0 logic xdut.xdrv.x1 logic xdut.xpair.xa active
    xdut.xpair.xb active xdut.xshadow.xns1 capacitor xdut.xshadow.xrtp0 triode
    xdut.xshadow.xsrc active xdut.xshadow.xsw switch xdut.xtail active
}]
equal "structure: gate on a rail" [headroom::structure \
    [dict create path x.y block b d n1 g vdd s n2 b vss] {vdd vss} {}] switch

raises "flatten: unknown subcircuit" "*no subcircuit nothing*" {
    headroom::flatten $subckts {xdut {a b} nothing}
}
raises "flatten: port count" "*connects 3 nodes to the 7 ports*" {
    headroom::flatten $subckts {xdut {a b c} top}
}
raises "parse: unclosed subcircuit" "*has no .ends*" {
    headroom::parse [slurp [case headroom_unclosed.spice]]
}
raises "parse: continuation first" "*continuation*" {
    headroom::parse "+ a b"
}
raises "flatten: MOSFET with three nodes" "*has 3 nodes*" {
    headroom::flatten [headroom::parse ".subckt t a b\nx1 a b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"] {x {a b} t}
}

# CLASSES AND MARGINS

equal "classify: off below 20 nA" [headroom::classify active 1.5e-8] off
equal "classify: on above 20 nA" [headroom::classify active 2.5e-8] saturation
equal "classify: negative current counts by size" [headroom::classify active -2e-6] saturation
equal "classify: switch stays a switch" [headroom::classify switch 1e-3] switch
equal "classify: rail-to-rail drain is switching" [headroom::classify active 2e-6 1.5] switching
equal "classify: small swing stays in saturation" [headroom::classify active 2e-6 0.3] saturation
raises "classify: swing not a number" "*not a number*" {
    headroom::classify active 2e-6 nan
}
raises "classify: current not a number" "*not a number*" {
    headroom::classify active nan
}

near "margin nfet" [headroom::margin 0.3 0.1] 0.2 1e-12
near "margin pfet, vds negative" [headroom::margin -0.3 0.1] 0.2 1e-12
near "margin pfet, both negative" [headroom::margin -0.3 -0.1] 0.2 1e-12
near "margin in triode" [headroom::margin 0.02 0.12] -0.1 1e-12
raises "margin of nothing" "*not a number*" {
    headroom::margin {} 0.1
}

# NGSPICE VALUES

set values [headroom::read_values [slurp [case headroom_print.txt]]]
near "print: pfet vds" [headroom::value $values {@m.xdut.xbias.xf2.msky130_fd_pr__pfet_01v8[vds]}] 0.5926296 1e-9
near "print: name case ignored" [headroom::value $values {@M.XDUT.XBIAS.XF2.MSKY130_FD_PR__PFET_01V8[ID]}] 7.142196e-05 1e-12
near "print: plain name" [headroom::value $values margin_0] -0.025 1e-12
raises "print: nan is missing" "*no value*" {
    headroom::value $values {@m.xdut.xcore.xbp.xmp.msky130_fd_pr__nfet_01v8_lvt[vgs]}
}
raises "print: absent device" "*no value*" {
    headroom::value $values {@m.xdut.xcore.xbp.xmn.msky130_fd_pr__nfet_01v8_lvt[vds]}
}

# WORST BY GROUP

set worst [headroom::worst_by {{ota xa 0.2} {ota xb 0.05} {bias xc 0.1} {shadow xd -0.01}}]
equal "worst: per group" [dict get $worst ota] {0.05 xb}
equal "worst: overall" [dict get $worst all] {-0.01 xd}
equal "worst: first of a tie" [dict get [headroom::worst_by {{g xa 0.1} {g xb 0.1}}] g] {0.1 xa}
raises "worst: empty" "*no device*" {
    headroom::worst_by {}
}
raises "worst: NaN" "*no margin*" {
    headroom::worst_by {{g xa NaN}}
}
raises "worst: short row" "*not a*row*" {
    headroom::worst_by {{g 0.1}}
}

# RECORD

set text "[slurp [case headroom_sim_ss_cold.txt]]\n[slurp [case headroom_sim_tt.txt]]"
set parsed [record::parse $text]
equal "record: two corners" [llength [dict get $parsed results]] 2
equal "record: figures" [dict get [lindex [dict get $parsed results] 1 2] worst_filter_mv] 99.2
equal "record: netlist" [dict get $parsed netlists] [list "Schematic of bias, dac, cmfb, ota, fdccii and 2 more"]
set markdown [record::markdown $parsed "Headroom" "make headroom" "" "" [list [case headroom_worst.md]] problems]
equal "record: no problem" $problems {}
contains "record: title" $markdown "# Headroom\n"
contains "record: command" $markdown "generated by `make headroom`"
contains "record: netlist named" $markdown "Schematic of bias, dac"
contains "record: table head" $markdown "| Figure | ss_cold | tt |"
contains "record: row" $markdown "| worst_filter_mv | 48.18 | 99.2 |"
contains "record: included table" $markdown "| filter | shadow | 48.2 | xdut.xcore.xshadow.xe4 | 30 |"
contains "record: result" $markdown "Result: every corner ran"

set markdown [record::markdown [record::parse [slurp [case headroom_sim_none.txt]]] T C "" "" {} problems]
contains "record: none is missing" $markdown "| worst_filter_30_mv | missing |"
equal "record: none is a problem" [llength $problems] 1

set parsed [record::parse "[slurp [case headroom_sim_ss_cold.txt]]\n[slurp [case headroom_sim_failed.txt]]"]
set markdown [record::markdown $parsed T C "" "" {} problems]
contains "record: failed corner column" $markdown "| worst_filter_mv | 48.18 | failed |"
contains "record: failure said" $markdown "At ff_cold the bench failed"
equal "record: failure is a problem" [llength $problems] 1
contains "record: incomplete" $markdown "Result: incomplete"

set markdown [record::markdown [record::parse "range tt: f0_mhz=19.1"] T C "" "Schematic" \
    [list [case no_such_table.md]] problems]
contains "record: missing table said" $markdown "The run left no table in"
equal "record: missing table is a problem" [llength $problems] 1

set markdown [record::markdown [record::parse "match tt: c_pf=1.1012..1.1181, mismatch_pct=-0.02..0.03"] T C "" "Extracted" {} problems]
contains "record: repeated figure as a range" $markdown "| c_pf | 1.1012 to 1.1181 |"
contains "record: negative low end" $markdown "| mismatch_pct | -0.02 to 0.03 |"
equal "record: ranges are no problem" $problems {}
set markdown [record::markdown [record::parse "match tt: c_pf=1.2..1.1, mismatch_pct=x..0.03"] T C "" "Extracted" {} problems]
contains "record: reversed range is missing" $markdown "| c_pf | missing |"
contains "record: garbled range is missing" $markdown "| mismatch_pct | missing |"
equal "record: bad ranges are problems" [llength $problems] 2

raises "record: nothing to record" "*no result line*" {
    record::parse "Not a sign-off. Schematic of bias; runs in x"
}
raises "record: corner twice" "*appears twice*" {
    record::parse "[slurp [case headroom_sim_ss_cold.txt]]\n[slurp [case headroom_sim_ss_cold.txt]]"
}
raises "record: no netlist" "*--netlist*" {
    record::markdown [record::parse "range tt: f0_mhz=19.1"] T C "" "" {}
}
contains "record: netlist given" [record::markdown [record::parse "range tt: f0_mhz=19.1"] T C "" "Schematic" {}] \
    "on this netlist: Schematic."

# RECORD COMMAND LINE

set output [file join $root build tests headroom_record.md]
file mkdir [file dirname $output]
file delete $output
set script [file join $root tcl record.tcl]
set status [catch {exec tclsh $script --title Headroom --command "make headroom" --output $output \
    [case headroom_sim_ss_cold.txt] [case headroom_sim_tt.txt] 2>@1} message]
equal "record command: exit 0" $status 0
contains "record command: file written" [slurp $output] "| worst_filter_30_mv | 48.18 | 101.5 |"
file delete $output
set status [catch {exec tclsh $script --title Headroom --command "make headroom" --output $output \
    [case headroom_sim_failed.txt] 2>@1} message]
equal "record command: failed corner exits non-zero" $status 1
equal "record command: failed run is recorded" [file exists $output] 1
set status [catch {exec tclsh $script --title Headroom --output $output [case headroom_sim_tt.txt] 2>@1} message]
contains "record command: missing option" $message "--command is required"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
