namespace eval common {
    variable target 20e6
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# CODE SOURCES
# ngspice spends about 6 s reading the kit's device models for every run, so one deck
# takes every code that a bench needs, and the code is set by alter between analyses.
# These lines set the code sources from the control vector trial.
proc common::alter_code {} {
    set vdd [bench::vdd]
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append text "let level = (floor(trial / $low) - 2 * floor(trial / $high)) * $vdd\n"
        append text "alter vcode$bit dc = level\n"
    }
    return $text
}

# One bandpass run at the code in trial, written to name_CODE. Each code is a DC state of
# its own, marked for bench::ngspice.
proc common::bandpass_control {name} {
    set data [file join [bench::dir] $name]
    return "echo \"state_begin = \$&trial\"
[alter_code]ac dec 100 2meg 200meg
let hbp = (v(bpp)-v(bpn))/(v(inp)-v(inn))
let dbp = (v(xdut.xcore.dp)-v(xdut.xcore.dn))/(v(bpp)-v(bpn))
wrdata ${data}_\$&trial hbp dbp
set sweep = \$curplot
[bench::level_probe ac]setplot \$sweep
echo \"state_end = \$&trial\"
"
}

# The logic's rule inside the deck: seven trials from 64, a bit kept when f0 is not above
# the target. f0 is the parabolic vertex of the peak in dB over log frequency, as in
# measure::bandpass, which checks every decision again from the written sweeps.
proc common::search_control {name} {
    variable target
    return "let code = 0
let bit = 64
while bit >= 1
let trial = code + bit
[bandpass_control $name]let mag = db(hbp)
let points = length(mag)
let index = 1
let peak = 0
while index < points
if mag\[index\] > mag\[peak\]
let peak = index
end
let index = index + 1
end
if peak = 0
let peak = 1
end
if peak = points - 1
let peak = points - 2
end
let x0 = ln(real(frequency\[peak - 1\]))
let x1 = ln(real(frequency\[peak\]))
let x2 = ln(real(frequency\[peak + 1\]))
let slope01 = (mag\[peak\] - mag\[peak - 1\]) / (x1 - x0)
let slope12 = (mag\[peak + 1\] - mag\[peak\]) / (x2 - x1)
let curvature = (slope12 - slope01) / (x2 - x0)
let vertex = exp(-(slope01 - curvature * (x0 + x1)) / (2 * curvature))
if vertex <= $target
let code = trial
end
let bit = floor(bit / 2)
end
echo \"search_code = \$&code\"
"
}

# FILTER MODE
# Bandpass f0, Q and the filter-mode shadow gain |d/bp| at 20 MHz, at each of codes, and
# with search the code of the AC trim search first. Returns a dictionary of code to
# {f0 q a_filter}, with the searched code under the key trimmed.
proc common::filter {name codes {search 0}} {
    variable target
    set log [bench::ngspice [FilterDeck $name $name $codes $search] [list common::FilterState $name]]

    set result {}
    if {$search} {
        set code [measure::sar_search [list common::F0 $name] $target]
        if {$code != [bench::value $log search_code]} {
            error "filter: the deck's search ended on [bench::value $log search_code], its sweeps on $code"
        }
        dict set result trimmed [Read $name $code]
        dict set result $code [dict get $result trimmed]
        dict set result code $code
    }
    foreach code $codes {
        dict set result $code [Read $name $code]
    }
    return $result
}

proc common::FilterDeck {deck name codes {search 0}} {
    set body "[bench::precise][bench::fixture][bench::code_sources 0][bench::top]"
    append body ".ac dec 100 2meg 200meg\n"
    set control "[bench::level_save] v(bpp) v(bpn) v(inp) v(inn) v(xdut.xcore.dp) v(xdut.xcore.dn)\n"
    if {$search} {
        append control [search_control $name]
    }
    foreach code $codes {
        append control "let trial = $code\n[bandpass_control $name]"
    }
    return [bench::deck $deck "situtune bandpass at codes $codes" $body $control 0 "" 3]
}

# A deck of the one code, for a state that bench::ngspice solves again
proc common::FilterState {name code} {
    return [FilterDeck ${name}_state_$code $name [list $code]]
}

proc common::Read {name code} {
    set path [file join [bench::dir] ${name}_$code]
    if {![file readable $path]} {
        error "filter: no sweep at code $code ($path)"
    }
    lassign [measure::read_ac $path 2] freq vectors
    lassign $vectors hbp dbp
    lassign [measure::bandpass $freq $hbp] f0 q
    set gain [expr {pow(10.0, [lindex [measure::at_frequency $freq $dbp 20e6] 0] / 20.0)}]
    return [list $f0 $q $gain]
}

proc common::F0 {name code} {
    return [lindex [Read $name $code] 0]
}

# The code of the AC trim search
proc common::trim {} {
    return [dict get [filter trim {} 1] code]
}

# CALIBRATION MODE
# |d/bp| at 20 MHz at each of codes. In calibration mode the filter loop has more than unit
# gain at DC too, so its balanced operating point is not one that a DC solution finds:
# ngspice falls back to a transient one, which stops anywhere on the growing oscillation
# or in a latched state. The deck therefore feeds the follower's d inputs from vcm, which
# opens that loop and leaves the shadow, its servo and its loads as they are; d loses only
# the gates of one input pair of the follower. Returns a dictionary of code to gain.
proc common::cal_gain {codes} {
    set log [bench::ngspice [CalGainDeck cal_gain $codes] common::CalGainState]
    set result {}
    foreach code $codes {
        dict set result $code [bench::value $log gain_$code]
    }
    return $result
}

proc common::CalGainDeck {deck codes} {
    set body "[bench::precise][bench::fixture][bench::code_sources 0 1][bench::top]"
    append body ".ac lin 1 20meg 20meg\n"
    set control "[bench::level_save] v(xdut.xcore.dp) v(xdut.xcore.dn) v(bpp) v(bpn)\n"
    foreach code $codes {
        append control "echo \"state_begin = $code\"\nlet trial = $code\n[alter_code]ac lin 1 20meg 20meg\n"
        append control "let gain_$code = mag((v(xdut.xcore.dp) - v(xdut.xcore.dn)) / (v(bpp) - v(bpn)))\n"
        append control "print gain_$code\n[bench::level_probe ac]echo \"state_end = $code\"\n"
    }
    set circuit [bench::netlist]
    if {![regsub -line {^(xsum vdd vss y1p y1n lpp lpn bpp bpn) dp dn } $circuit {\1 vcm vcm } circuit]} {
        error "cal_gain: no follower instance in the core"
    }
    return [bench::deck $deck "situtune calibration-mode shadow gain at codes $codes" $body $control 0 $circuit 3]
}

proc common::CalGainState {code} {
    return [CalGainDeck cal_gain_state_$code [list $code]]
}

# CALIBRATION-MODE LOOP
# The loop of the oscillation, cut at the follower's d inputs and driven there, at one
# code. Where the small-signal loop's phase is zero is where a linear loop would
# oscillate, so that frequency takes the linear lags out of the offset. The rest is not
# split further: it holds whatever the large signal adds (compression, harmonics, bias
# shifts). Returns the frequency, the loop gain there, and the phase of d against bp there
# (the shadow's own lag). A caller may hand over its own circuit, already cut and driven at
# dinp and dinn, and with lagless_d the shadow's phase is taken out of the loop's.
proc common::cal_loop {code {circuit ""} {name ""} {lagless_d 0}} {
    if {$name eq ""} {
        set name cal_loop_$code
    }
    set body "[bench::precise][bench::fixture quiet][bench::code_sources $code 1][bench::top]"
    append body ".ac dec 200 5meg 50meg\n"
    set data [file join [bench::dir] $name]
    set control "[bench::level_save] v(xdut.xcore.dp) v(xdut.xcore.dn) v(bpp) v(bpn) v(xdut.xcore.dinp) v(xdut.xcore.dinn)
ac dec 200 5meg 50meg
let loop = (v(xdut.xcore.dp)-v(xdut.xcore.dn))/(v(xdut.xcore.dinp)-v(xdut.xcore.dinn))
let shadow = (v(xdut.xcore.dp)-v(xdut.xcore.dn))/(v(bpp)-v(bpn))
wrdata $data loop shadow
[bench::level_probe ac]"
    if {$circuit eq ""} {
        set circuit [bench::netlist]
        if {![regsub -line {^(xsum vdd vss y1p y1n lpp lpn bpp bpn) dp dn } $circuit {\1 dinp dinn } circuit]} {
            error "cal_loop: no follower instance in the core"
        }
        if {![regsub -line {^\.ends core} $circuit "vdinp dinp vcm dc 0 ac 0.5\nvdinn dinn vcm dc 0 ac -0.5\n.ends core" circuit]} {
            error "cal_loop: no end of the core"
        }
    }
    bench::ngspice [bench::deck $name "situtune calibration-mode loop $name at code $code" $body $control 0 $circuit 3]
    lassign [measure::read_ac $data 2] freq vectors
    lassign $vectors loop shadow
    set phase [measure::UnwrappedPhase $loop]
    if {$lagless_d} {
        set phase [lmap a $phase b [measure::UnwrappedPhase $shadow] {expr {$a - $b}}]
    }
    set db [lmap point $loop {measure::Db $point}]
    if {[catch {measure::phase_zero $freq $phase $db} zero]} {
        error "cal_loop: $zero at code $code"
    }
    lassign $zero crossing gain
    return [list $crossing $gain [lindex [measure::at_frequency $freq $shadow $crossing] 1]]
}

# CALIBRATION SEARCH
# The logic's search on short calibration-mode runs. At each trial code cal rises at
# 0.2 us with the enable kick, and the count of a 128-cycle window (6.4 us, both edges) is
# taken from the oscillation's frequency over whole periods between 0.9 us and the end of
# the 1.5 us run, where it has settled to 0.02% at tt (osc bench waveforms). A bit is kept when
# the count is not above the logic's target. Returns the code and a dict of trial code to
# count.
proc common::osc_search {} {
    variable root
    set target [logic_target]
    set half [expr {[bench::vdd] / 2}]
    set data [file join [bench::dir] osc_search]
    set sources [bench::code_sources 0]
    regsub {vcal cal 0 0} $sources {vcal cal 0 pwl(0 0 0.2u 0 0.201u {vdd})} sources
    regsub {vkick kick 0 0} $sources {vkick kick 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.3u {vdd} 0.301u 0)} sources
    set body "[bench::fixture quiet]$sources[bench::top].tran 1n 1.5u\n"
    set control "[bench::level_save] v(osc)
let code = 0
let bit = 64
while bit >= 1
let trial = code + bit
[alter_code]tran 1n 1.5u
[bench::level_probe start]wrdata ${data}_\$&trial v(osc)
meas tran rise_first when v(osc)=$half td=0.9u rise=2
meas tran rise_second when v(osc)=$half td=0.9u rise=3
let last = 1 + floor((1.5u - rise_first) / (rise_second - rise_first))
meas tran rise_last when v(osc)=$half td=0.9u rise=\$&last
let count = 2 * (last - 2) / (rise_last - rise_first) * 6.4u
echo \"trial_\$&trial = \$&count\"
if count <= $target
let code = trial
end
let bit = floor(bit / 2)
end
echo \"osc_code = \$&code\"
"
    set log [bench::ngspice [bench::deck osc_search "situtune calibration search on the oscillation" $body $control 0 "" 3]]
    return [osc_counts $log $target [list common::WaveCount $data $half]]
}

# The seven trial counts that the search deck printed, each within one count of the count
# that reader ({*}reader trial) takes from its waveform, and the deck's final code equal to
# the search on them. Returns the code and a dict of trial code to count.
proc common::osc_counts {log target reader} {
    set lines [regexp -all -inline -line {^trial_.*$} $log]
    if {[llength $lines] != 7} {
        error "osc_search: [llength $lines] trials in the log instead of 7"
    }
    set counts {}
    foreach line $lines {
        if {![regexp {^trial_(\d+) = (\S+)$} $line -> trial count] || [dict exists $counts $trial]} {
            error "osc_search: garbled or repeated trial line '$line'"
        }
        bench::Number $count trial_$trial "the search log"
        set check [{*}$reader $trial]
        if {abs($check - $count) > 1.0} {
            error "osc_search: the deck counted $count at code $trial, its waveform [format %.1f $check]"
        }
        dict set counts $trial $count
    }
    set code [measure::sar_search [list dict get $counts] $target]
    if {$code != [bench::value $log osc_code]} {
        error "osc_search: the deck ended on [bench::value $log osc_code], its counts on $code"
    }
    return [list $code $counts]
}

# A trial's count taken again from its waveform over 0.9 to 1.4 us. The deck's own measure
# counts whole periods from the second rise after 0.9 us, because a crossing next to 0.9 us
# can put the first one 0.1 us early.
proc common::WaveCount {data half trial} {
    lassign [measure::read_tran ${data}_$trial 1] time vectors
    return [expr {[measure::edge_phase $time [lindex $vectors 0] $half 0.9e-6 1.4e-6] / 0.5e-6 * 6.4e-6}]
}

# The count target of the logic, read from its RTL
proc common::logic_target {} {
    variable root
    set path [file join $root rtl situtune_cal.sv]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {parameter\s+int\s+TARGET\s*=\s*(\d+)} $text -> target]} {
        error "logic_target: no TARGET parameter in $path"
    }
    return $target
}

# FOLLOWER LAG
# Phase of hp behind the follower's Y1 input at 20 MHz in filter mode at one code, loaded by
# the integrator, the limiter and its own cmfb as in the core. The follower's lp, bp and d
# inputs reach their nodes through 1 GH and sit on 1 F to vcm, so the DC state is the
# working one while at 20 MHz the integrators' loop is open and hp is the follower's output
# alone. Opened at DC too, a sample's offset would rail bp and lp.
proc common::follower_lag {code} {
    set body "[bench::precise][bench::fixture][bench::code_sources $code][bench::top]"
    append body ".ac lin 1 20meg 20meg\n"
    set control "[bench::level_save] v(hpp) v(hpn) v(xdut.xcore.y1p) v(xdut.xcore.y1n)
ac lin 1 20meg 20meg
let follower = (v(hpp)-v(hpn))/(v(xdut.xcore.y1p)-v(xdut.xcore.y1n))
let follower_lag = -180 / pi * cph(follower)
print follower_lag
[bench::level_probe ac]"
    set circuit [bench::netlist]
    if {![regsub -line {^(xsum vdd vss y1p y1n) lpp lpn bpp bpn dp dn } $circuit {\1 opn2p opn2n opn3p opn3n opn4p opn4n } circuit]} {
        error "follower_lag: no follower instance in the core"
    }
    set opening ""
    foreach {input node} {opn2p lpp opn2n lpn opn3p bpp opn3n bpn opn4p dp opn4n dn} {
        append opening "l$input $node $input 1g\nc$input $input vcm 1\n"
    }
    if {![regsub -line {^\.ends core} $circuit "$opening.ends core" circuit]} {
        error "follower_lag: no end of the core"
    }
    set log [bench::ngspice [bench::deck follower_lag "situtune follower lag at code $code" $body $control 0 $circuit 3]]
    return [bench::value $log follower_lag]
}
