# Calibration-mode entry at codes 0, 64 and 127: start-up of the oscillation, its frequency
# against the AC bandpass f0, and the shadow gain A in both modes

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

set dir [bench::dir]
set worst_start 0.0

foreach code {0 64 127} {

    # SHADOW GAIN
    set gain(0) [common::shadow_gain $code 0]
    set gain(1) [common::shadow_gain $code 1]

    # FILTER-MODE F0
    lassign [common::bandpass bandpass$code $code] f0 q

    # OSCILLATION
    # cal rises at 1 us through its kit-cell driver, kick pulses for 100 ns with it.
    set sources [bench::code_sources $code]
    regsub {vcal cal 0 0} $sources {vcal cal 0 pwl(0 0 1u 0 1.001u {vdd})} sources
    regsub {vkick kick 0 0} $sources {vkick kick 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0)} sources
    set body "[bench::fixture quiet]$sources[bench::top]"
    append body ".tran 0.2n 3.5u\n"
    set wave [file join $dir osc$code.tran]
    set control "save v(bpp) v(bpn) v(osc)\nrun\nwrdata $wave v(bpp)-v(bpn) v(osc)\n"
    bench::ngspice [bench::deck osc$code "situtune calibration-mode oscillation at code $code" $body $control]
    lassign [measure::read_tran $wave 2] time vectors
    lassign $vectors bp osc
    set edges [measure::count_edges $time $osc [expr {[bench::vdd] / 2}] 2.5e-6 3.5e-6]
    if {$edges < 4} {
        error "osc: no oscillation at code $code ($edges edges of osc in the last microsecond)"
    }
    set fosc [measure::osc_frequency $time $bp 2.5e-6 3.5e-6 0.0]
    set first [lsearch -sorted -real -bisect $time 1e-6]
    set start [expr {[measure::settle_time [lrange $time $first end] [lrange $bp $first end] 0.1] - 1e-6}]

    bench::figure a_filter_$code $gain(0)
    bench::figure a_cal_$code $gain(1)
    bench::figure f0_ac_${code}_mhz [expr {$f0 / 1e6}]
    bench::figure fosc_${code}_mhz [expr {$fosc / 1e6}]
    bench::figure offset_${code}_pct [expr {100.0 * ($fosc - $f0) / $f0}]
    bench::figure osc_edges_$code $edges %d
    bench::figure start_${code}_us [expr {$start * 1e6}]
    set worst_start [expr {max($worst_start, $start)}]
}

bench::figure start_us [expr {$worst_start * 1e6}]
bench::cpu osc
