set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

bench::warm_start
set code [common::trim]

# The filter is static in filter mode, so its supply current is that of its DC solution.
set body "[bench::precise][bench::fixture quiet][bench::code_sources $code][bench::top]"
set control "let supply = i(vsupply)\nprint supply\nlet ibias_pin = v(ibias)\nprint ibias_pin\n"
set log [bench::ngspice [bench::deck idd "situtune supply current in filter mode" $body $control]]

# vsupply delivers current out of its positive node, which ngspice reports as negative.
bench::figure code $code %d
bench::figure idd_ma [expr {-[bench::value $log supply] * 1e3}]
bench::figure ibias_v [bench::value $log ibias_pin]
bench::cpu idd
