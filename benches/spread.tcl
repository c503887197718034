set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

bench::warm_start
lassign [common::osc_search] code counts
set trial [lindex [dict keys $counts] end]
set filter [common::filter filter [lsort -integer -unique [list 30 $code $trial]] 1]
lassign [dict get $filter $code] f0 q a_filter
lassign [dict get $filter 30] f0_uncal q_uncal
set a_cal [dict get [common::cal_gain [list $code]] $code]
set lag [common::follower_lag $code]

# OFFSET
# The oscillation against the bandpass f0 at the search's last trial code, which lies at the
# calibrated code or one above it; the count is over a 6.4 us window, both edges.
set f0_trial [lindex [dict get $filter $trial] 0]
set fosc_trial [expr {[dict get $counts $trial] / (2 * 6.4e-6)}]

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
bench::figure follower_lag_deg $lag
bench::figure offset_code $trial %d
bench::figure offset_pct [expr {100.0 * ($fosc_trial - $f0_trial) / $f0_trial}]
bench::cpu spread
