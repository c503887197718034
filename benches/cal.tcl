set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]
source [file join $here model_fit.tcl]
source [file join $here .. tcl model_logic.tcl]

# FITTED MODEL
# gm and gm_law_error_* are figures of the fit, not model parameters.
set code 64
bench::warm_start $code
set fit [model_fit::parameters $code]
set parameters [dict filter [dict get $fit parameters] script {name value} {
    expr {$name ne "gm" && ![string match gm_law_error_* $name]}
}]

# CALIBRATION
set result [model_logic::calibrate $parameters]
bench::figure done_us [dict get $result done_us]
bench::figure code [dict get $result code] %d
bench::figure err [dict get $result err] %d
set index 0
foreach count [dict get $result counts] {
    incr index
    bench::figure window${index}_count $count %d
}
bench::cpu cal
