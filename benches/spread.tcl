# One mismatch sample: the logic's search on short calibration-mode runs, then f0, Q and
# the shadow gain in both modes at that code, the reset code's f0, and the AC trim search's
# code beside it

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

bench::warm_start
set code [lindex [common::osc_search] 0]
set filter [common::filter filter [lsort -integer -unique [list 30 $code]] 1]
lassign [dict get $filter $code] f0 q a_filter
lassign [dict get $filter 30] f0_uncal q_uncal
set a_cal [dict get [common::cal_gain [list $code]] $code]

# A sample whose filter-mode loop is unstable has an AC Q that means nothing. At typical
# a filter-mode gain of 0.88 gives Q = 1 with the loop's lags, so the damping 2 - A·1.14
# reaches zero near A = 1.75, and such a sample fails instead of reporting its Q.
if {$a_filter >= 1.75} {
    error "spread: filter-mode shadow gain $a_filter, the filter is unstable and its Q is not measured"
}

bench::figure code $code %d
bench::figure code_ac [dict get $filter code] %d
bench::figure f0_mhz [expr {$f0 / 1e6}]
bench::figure q $q
bench::figure f0_uncal_mhz [expr {$f0_uncal / 1e6}]
bench::figure a_filter $a_filter
bench::figure a_cal $a_cal
bench::cpu spread
