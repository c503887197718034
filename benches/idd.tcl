# Filter-mode supply current at the code of an AC trim search, from a transient

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

set code [common::trim]

set body "[bench::fixture][bench::code_sources $code][bench::top]"
append body ".tran 1n 4u\n"
set control {
save i(vsupply)
run
meas tran supply avg i(vsupply) from=3u to=4u
}
set log [bench::ngspice [bench::deck idd "situtune supply current in filter mode" $body $control]]

# vsupply delivers current out of its positive node, which ngspice reports as negative.
bench::figure code $code %d
bench::figure idd_ma [expr {-[bench::value $log supply] * 1e3}]
bench::cpu idd
