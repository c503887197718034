set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

bench::warm_start
set filter [common::filter filter {0 30 127}]
set low [lindex [dict get $filter 0] 0]
set typical [lindex [dict get $filter 30] 0]
set high [lindex [dict get $filter 127] 0]

# Spare is how far each end lies beyond 20 MHz, in percent of 20 MHz.
bench::figure f0_code0_mhz [expr {$low / 1e6}]
bench::figure f0_code30_mhz [expr {$typical / 1e6}]
bench::figure f0_code127_mhz [expr {$high / 1e6}]
bench::figure spare_low_pct [expr {100.0 * (20e6 - $low) / 20e6}]
bench::figure spare_high_pct [expr {100.0 * ($high - 20e6) / 20e6}]
bench::cpu range
