set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

set dir [bench::dir]
set starts {}
bench::warm_start
set filter [common::filter filter {0 127} 1]
set trimmed [dict get $filter code]
set codes [lsort -integer -unique [list 0 $trimmed 127]]
set cal [common::cal_gain $codes]
lassign [common::cal_loop $trimmed] flinear loop_gain shadow_lag
set follower_lag [common::follower_lag $trimmed]

# OSCILLATION
# cal rises at 0.2 us through its kit-cell driver, kick pulses for 100 ns with it. The
# frequency is taken over the last microsecond, from 1 us after cal, by when it has settled
# to 0.02% at tt. The step is at most 1 ns, as in the whole bench.
set cal_at 0.2e-6
set stop 2.2e-6
set sources [bench::code_sources 0]
regsub {vcal cal 0 0} $sources {vcal cal 0 pwl(0 0 0.2u 0 0.201u {vdd})} sources
regsub {vkick kick 0 0} $sources {vkick kick 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.3u {vdd} 0.301u 0)} sources
set body "[bench::fixture quiet]$sources[bench::top]"
append body ".tran 1n 2.2u\n"
set control "[bench::level_save] v(bpp) v(bpn) v(osc)\n"
foreach code $codes {
    append control "let trial = $code\n[common::alter_code]tran 1n 2.2u\n[bench::level_probe start]"
    append control "wrdata [file join $dir osc]_$code v(bpp)-v(bpn) v(osc)\n"
}
bench::ngspice [bench::deck osc "situtune calibration-mode oscillation at codes $codes" $body $control 0 "" 3]

foreach code $codes {
    lassign [dict get $filter $code] f0 q gain(0)
    set gain(1) [dict get $cal $code]
    set wave [file join $dir osc_$code]
    lassign [measure::read_tran $wave 2] time vectors
    lassign $vectors bp osc
    set edges [measure::count_edges $time $osc [expr {[bench::vdd] / 2}] [expr {$stop - 1e-6}] $stop]
    if {$edges < 4} {
        error "osc: no oscillation at code $code ($edges edges of osc in the last microsecond)"
    }
    set fosc [measure::osc_frequency $time $bp [expr {$stop - 1e-6}] $stop 0.0]
    set first [lsearch -sorted -real -bisect $time $cal_at]
    set start [expr {[measure::settle_time [lrange $time $first end] [lrange $bp $first end] 0.1] - $cal_at}]
    set offset [expr {100.0 * ($fosc - $f0) / $f0}]
    set peaks {}
    foreach t $time v $bp {
        if {$t >= $stop - 1e-6} {
            lappend peaks [list $t [expr {abs($v)}]]
        }
    }
    set amplitude [lindex [measure::worst max $peaks] 0]

    set tag [expr {$code == $trimmed ? "trimmed" : $code}]
    bench::figure a_filter_$tag $gain(0)
    bench::figure a_cal_$tag $gain(1)
    bench::figure f0_ac_${tag}_mhz [expr {$f0 / 1e6}]
    bench::figure fosc_${tag}_mhz [expr {$fosc / 1e6}]
    bench::figure offset_${tag}_pct $offset
    bench::figure osc_edges_$tag $edges %d
    bench::figure bp_peak_${tag}_mv [expr {1000.0 * $amplitude}]
    bench::figure start_${tag}_us [expr {$start * 1e6}]
    lappend starts [list $code $start]
    if {$code == $trimmed} {
        set trimmed_offset $offset
        set trimmed_fosc $fosc
        set trimmed_f0 $f0
    }
}

bench::figure code $trimmed %d
bench::figure offset_pct $trimmed_offset

# The offset split at the trimmed code: the lags of the small-signal loop, and the rest,
# which the large signal adds
bench::figure fosc_linear_mhz [expr {$flinear / 1e6}]
bench::figure offset_linear_pct [expr {100.0 * ($flinear - $trimmed_f0) / $trimmed_f0}]
bench::figure offset_amplitude_pct [expr {100.0 * ($trimmed_fosc - $flinear) / $trimmed_f0}]
bench::figure loop_gain_linear $loop_gain
bench::figure shadow_lag_deg $shadow_lag
bench::figure follower_lag_deg $follower_lag
bench::figure start_us [expr {[lindex [measure::worst max $starts] 0] * 1e6}]
bench::cpu osc
