set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

set dir [bench::dir]
bench::warm_start
set filter [common::filter filter {} 1]
set code [dict get $filter code]
lassign [dict get $filter trimmed] f0 q a_filter
set a_cal [dict get [common::cal_gain [list $code]] $code]
set lag [common::follower_lag $code]

# DIAGNOSIS COPIES
# Each copy puts an ideal element into the core, so it serves this record only and never
# stands for the product. ideal_follower: hp = vcm +- (y1 - lp - 2 bp + d)/2 per side, with
# no lag, no output impedance and unit weights. ideal_d: the follower's d inputs come from
# vcm +- A bp/2 with the shadow's measured gain at 20 MHz, so d has no lag. The follower's
# cmfb output keeps a 1 GOhm path to vcm where the follower is gone.
proc copy {follower d gain} {
    set circuit [bench::netlist]
    set inputs [expr {$d eq "ideal" ? "dip din" : ($d eq "driven" ? "dinp dinn" : "dp dn")}]
    lassign $inputs y4p y4n
    set extra ""
    if {$follower eq "ideal"} {
        set sum "(v(y1p)-v(y1n)) - (v(lpp)-v(lpn)) - 2*(v(bpp)-v(bpn)) + (v($y4p)-v($y4n))"
        set replacement "bsump hpp 0 v = v(vcm) + 0.5*($sum)\nbsumn hpn 0 v = v(vcm) - 0.5*($sum)\nrctrlhp ctrlhp vcm 1g"
        if {![regsub -line {^xsum vdd vss .* fdccii$} $circuit $replacement circuit]} {
            error "offset: no follower instance in the core"
        }
    } elseif {![regsub -line {^(xsum vdd vss y1p y1n lpp lpn bpp bpn) dp dn } $circuit "\\1 $y4p $y4n " circuit]} {
        error "offset: no follower instance in the core"
    }
    if {$d eq "ideal"} {
        append extra "bdip dip 0 v = v(vcm) + [expr {$gain / 2.0}]*(v(bpp)-v(bpn))\n"
        append extra "bdin din 0 v = v(vcm) - [expr {$gain / 2.0}]*(v(bpp)-v(bpn))\n"
    } elseif {$d eq "driven"} {
        append extra "vdinp dinp vcm dc 0 ac 0.5\nvdinn dinn vcm dc 0 ac -0.5\n"
    }
    if {$extra ne "" && ![regsub -line {^\.ends core} $circuit "$extra.ends core" circuit]} {
        error "offset: no end of the core"
    }
    return $circuit
}

# Bandpass f0 of a copy in filter mode at the trimmed code
proc copy_f0 {name circuit code} {
    set body "[bench::precise][bench::fixture][bench::code_sources $code][bench::top].ac dec 200 5meg 80meg\n"
    set data [file join [bench::dir] $name]
    set control "[bench::level_save] v(bpp) v(bpn) v(inp) v(inn)
ac dec 200 5meg 80meg
let hbp = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata $data hbp
[bench::level_probe ac]"
    bench::ngspice [bench::deck $name "situtune diagnosis copy $name, bandpass at code $code" $body $control 0 $circuit 3]
    lassign [measure::read_ac $data 1] freq vectors
    return [measure::bandpass $freq [lindex $vectors 0]]
}

# SMALL-SIGNAL SPLIT
set results {}
foreach {name follower d} {as_drawn real real ideal_follower ideal real ideal_d real ideal both_ideal ideal ideal} {
    set peak [lindex [copy_f0 f0_$name [copy $follower $d $a_filter] $code] 0]
    set loop_d [expr {$d eq "ideal" ? 1 : 0}]
    set linear [lindex [common::cal_loop $code [copy $follower driven 0] loop_$name $loop_d] 0]
    dict set results $name [list $peak $linear]
    bench::figure f0_${name}_mhz [expr {$peak / 1e6}]
    bench::figure flinear_${name}_mhz [expr {$linear / 1e6}]
    bench::figure offset_linear_${name}_pct [expr {100.0 * ($linear - $peak) / $peak}]
}

# OSCILLATION
# As in the osc bench, at the trimmed code alone, on the circuit as drawn and on the copy
# with the ideal follower. Returns the frequency and the bp amplitude over the last
# microsecond.
proc oscillation {name circuit code} {
    set stop 2.2e-6
    set sources [bench::code_sources 0]
    regsub {vcal cal 0 0} $sources {vcal cal 0 pwl(0 0 0.2u 0 0.201u {vdd})} sources
    regsub {vkick kick 0 0} $sources {vkick kick 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.3u {vdd} 0.301u 0)} sources
    set body "[bench::fixture quiet]$sources[bench::top].tran 1n 2.2u\n"
    set wave [file join [bench::dir] $name]
    set control "[bench::level_save] v(bpp) v(bpn) v(osc)
let trial = $code
[common::alter_code]tran 1n 2.2u
[bench::level_probe start]wrdata $wave v(bpp)-v(bpn) v(osc)
"
    bench::ngspice [bench::deck $name "situtune calibration-mode oscillation of $name at code $code" $body $control 0 $circuit 3]
    lassign [measure::read_tran $wave 2] time vectors
    lassign $vectors bp osc
    set frequency [measure::osc_frequency $time $bp [expr {$stop - 1e-6}] $stop 0.0]
    set amplitude 0.0
    foreach t $time v $bp {
        if {$t >= $stop - 1e-6} {
            set amplitude [expr {max($amplitude, abs($v))}]
        }
    }
    return [list $frequency $amplitude]
}
lassign [oscillation osc_as_drawn "" $code] fosc amplitude
lassign [oscillation osc_ideal_follower [copy ideal real $a_filter] $code] fosc_ideal amplitude_ideal

# SPLIT
# Each cause's share is what its ideal copy takes off the small-signal offset of the circuit
# as drawn; the remainder holds the integrators' excess phase and output conductance, and
# the large signal is the oscillation against the small-signal loop.
lassign [dict get $results as_drawn] peak linear
set base [expr {100.0 * ($linear - $peak) / $peak}]
foreach name {ideal_follower ideal_d} {
    lassign [dict get $results $name] p l
    bench::figure share_${name}_pct [expr {$base - 100.0 * ($l - $p) / $p}]
    bench::figure peak_shift_${name}_pct [expr {100.0 * ($peak - $p) / $p}]
    bench::figure loop_shift_${name}_pct [expr {100.0 * ($linear - $l) / $l}]
}
lassign [dict get $results both_ideal] p l
bench::figure share_rest_linear_pct [expr {100.0 * ($l - $p) / $p}]
bench::figure code $code %d
bench::figure q $q
bench::figure a_filter $a_filter
bench::figure a_cal $a_cal
bench::figure follower_lag_deg $lag
bench::figure bp_amplitude_mv [expr {1000.0 * $amplitude}]
bench::figure fosc_mhz [expr {$fosc / 1e6}]
bench::figure offset_pct [expr {100.0 * ($fosc - $f0) / $f0}]
bench::figure share_large_signal_pct [expr {100.0 * ($fosc - $linear) / $f0}]
lassign [dict get $results ideal_follower] p l
bench::figure bp_amplitude_ideal_follower_mv [expr {1000.0 * $amplitude_ideal}]
bench::figure large_signal_ideal_follower_pct [expr {100.0 * ($fosc_ideal - $l) / $p}]
bench::cpu offset
