set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]
source [file join $here model_fit.tcl]

# FIT AT CODE 64
# k_osc is fitted at code 64 itself, without the search for the model's crossing.
set code 64
bench::warm_start $code
set fit [model_fit::parameters $code 0]
set p [dict get $fit parameters]

# BANDPASS
lassign [dict get [common::filter model_filter [list $code]] $code] f0 q
lassign [model_fit::model_bandpass $p $code] f0_model q_model
set error [expr {100.0 * ($f0_model / $f0 - 1)}]

# FITTED PARAMETERS
bench::figure gm_us [expr {1e6 * [dict get $p gm]}]
bench::figure g_unit_us [expr {1e6 * [dict get $p g_unit]}]
bench::figure n_spec [dict get $p n_spec]
bench::figure rs_kohm [expr {1e-3 * [dict get $p rs]}]
foreach other {24} {
    bench::figure gm_law_error_pct_$other [dict get $p gm_law_error_$other]
}
bench::figure c_bp_ff [expr {1e15 * [dict get $p c_bp]}]
bench::figure c_lp_ff [expr {1e15 * [dict get $p c_lp]}]
bench::figure g_bp_us [expr {1e6 * [dict get $p g_bp]}]
bench::figure g_lp_us [expr {1e6 * [dict get $p g_lp]}]
foreach name {k_in k_lp k_bp k_d a_filter a_cal k_osc} {
    bench::figure $name [dict get $p $name]
}
bench::figure tau_f_ps [expr {1e12 * [dict get $p tau_f]}]
bench::figure tau_d_ps [expr {1e12 * [dict get $p tau_d]}]
bench::figure v_lim_mv [expr {1e3 * [dict get $p v_lim]}]
bench::figure v_th_mv [expr {1e3 * [dict get $p v_th]}]
bench::figure fit_code [dict get $fit fit_code] %d
bench::figure fit_count [dict get $fit transistor_count]
bench::figure fit_runs [dict get $fit transistor_runs] %d
bench::figure model_code [dict get $fit model_code] %d
bench::figure fit_error_steps [dict get $fit error_steps]

# COMPARISON
bench::figure f0_mhz [expr {$f0 / 1e6}]
bench::figure f0_model_mhz [expr {$f0_model / 1e6}]
bench::figure q $q
bench::figure q_model $q_model
bench::figure f0_error_pct $error
bench::figure f0_err_pct [expr {abs($error)}]
bench::cpu model
