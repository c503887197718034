# Lowpass THD for 100 mVpp differential at 2 MHz, at the code of an AC trim search

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

bench::warm_start
set code [common::trim]

# 25 mV peak on each side is 100 mVpp differential. The last 2 MHz period is analysed,
# after 1.5 us of settling (the filter settles in about 50 ns).
set inputs {
vinp inps vcm dc 0 sin(0 25m 2meg)
vinn inns vcm dc 0 sin(0 -25m 2meg)
rinp inps inp 1k
rinn inns inn 1k
}
set body "[bench::fixture $inputs][bench::code_sources $code][bench::top]"
append body ".tran 1n 2u\n"
set control {
save v(lpp) v(lpn)
run
let lpd = v(lpp) - v(lpn)
fourier 2meg lpd
}
set log [bench::ngspice [bench::deck thd "situtune lowpass distortion at 2 MHz" $body $control]]

bench::figure code $code %d
bench::figure thd_pct [measure::thd $log lpd]
bench::cpu thd
