namespace eval model_fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable window 6.4e-6
}

# BLOCK RUNS
# Each block sits in its own fixture, biased by the bias block and the DAC at the code,
# with its ports driven differentially by 1 V of AC, or loaded as in the core. A node's
# load is the sum of what each block on it draws (source current over the drive), so the
# wire loads between blocks and the 50 fF output loads of the filter benches are added from
# core.spice and bench::fixture. Returns a dictionary of the block figures.
proc model_fit::block_deck {code gm_codes} {
    set vdd {{vdd}}
    set text "
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u
rrefshunt ibias 0 1g
xbias vdd vss ibias vcm nbias pbias bias
xdac vdd vss b0 b1 b2 b3 b4 b5 b6 calb nbias ntune dac
vcal cal 0 0
vcalb calb 0 {vdd}
vcalc calc 0 {vdd}
vcalcb calcb 0 0
"
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "vb$bit b$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }

    # One DAC and one transconductor for each further code, so that one DC solution serves
    foreach other $gm_codes {
        append text "xdac$other vdd vss"
        for {set bit 0} {$bit < 7} {incr bit} {
            append text [expr {($other >> $bit) & 1 ? " vdd" : " vss"}]
        }
        append text " calb nbias ntune$other dac
vg${other}ip g${other}ip vcm dc 0 ac 0.5
vg${other}in g${other}in vcm dc 0 ac -0.5
vg${other}op g${other}op vcm 0
vg${other}on g${other}on vcm 0
xg$other vdd vss g${other}ip g${other}in g${other}op g${other}on ntune$other g${other}ctrl ota
xg${other}cm vdd vss g${other}op g${other}on vcm ntune$other g${other}ctrl cmfb
"
    }
    append text {
* TRANSCONDUCTOR, INPUT DRIVEN
vgip gip vcm dc 0 ac 0.5
vgin gin vcm dc 0 ac -0.5
vgop gop vcm 0
vgon gon vcm 0
xg vdd vss gip gin gop gon ntune gctrl ota
xgcm vdd vss gop gon vcm ntune gctrl cmfb

* TRANSCONDUCTOR, OUTPUT DRIVEN
voop oop vcm dc 0 ac 0.5
voon oon vcm dc 0 ac -0.5
xo vdd vss vcm vcm oop oon ntune octrl ota
xocm vdd vss oop oon vcm ntune octrl cmfb

* CAPACITORS
* The kick capacitor's driver holds its plate low in filter mode.
vcbp cbp vcm dc 0 ac 0.5
vcbn cbn vcm dc 0 ac -0.5
xcb vss cbp cbn vcm vcm vss capacitors
vclp clp vcm dc 0 ac 0.5
vcln cln vcm dc 0 ac -0.5
xcl vss vcm vcm clp cln vss capacitors

* FOLLOWER, Y1 DRIVEN, X LOADED AS IN THE CORE
vf1p f1p vcm dc 0 ac 0.5
vf1n f1n vcm dc 0 ac -0.5
xf1 vdd vss f1p f1n vcm vcm vcm vcm vcm vcm f1xp f1xn vcm vcm nbias pbias f1ctrl fdccii
xf1cm vdd vss f1xp f1xn vcm nbias f1ctrl cmfb_hp
xf1ota vdd vss f1xp f1xn f1op f1on ntune f1octrl ota
vf1op f1op vcm 0
vf1on f1on vcm 0
xf1ocm vdd vss f1op f1on vcm ntune f1octrl cmfb
xf1lim vdd vss f1xp f1xn cal calb nbias f1osc limiter
cf1xp f1xp vss {hpload}
cf1xn f1xn vss {hpload}

* FOLLOWER, Y2 AND Y3 DRIVEN
* These and the followers that take d carry 100 fF on x, about what hp carries in the core;
* only their gains at 1 MHz are used, where the load does not bear on them.
vf2p f2p vcm dc 0 ac 0.5
vf2n f2n vcm dc 0 ac -0.5
xf2 vdd vss vcm vcm f2p f2n vcm vcm vcm vcm f2xp f2xn vcm vcm nbias pbias f2ctrl fdccii
xf2cm vdd vss f2xp f2xn vcm nbias f2ctrl cmfb_hp
cf2xp f2xp vss 100f
cf2xn f2xn vss 100f
vf3p f3p vcm dc 0 ac 0.5
vf3n f3n vcm dc 0 ac -0.5
xf3 vdd vss vcm vcm vcm vcm f3p f3n vcm vcm f3xp f3xn vcm vcm nbias pbias f3ctrl fdccii
xf3cm vdd vss f3xp f3xn vcm nbias f3ctrl cmfb_hp
cf3xp f3xp vss 100f
cf3xn f3xn vss 100f

* SHADOW IN FILTER MODE, INTO THE FOLLOWER'S Y4
vsfp sfp vcm dc 0 ac 0.5
vsfn sfn vcm dc 0 ac -0.5
xsf vdd vss sfp sfn sfdp sfdn vcm nbias pbias cal calb shadow
csfdp sfdp vss {dload}
csfdn sfdn vss {dload}
xf4 vdd vss vcm vcm vcm vcm vcm vcm sfdp sfdn f4xp f4xn vcm vcm nbias pbias f4ctrl fdccii
xf4cm vdd vss f4xp f4xn vcm nbias f4ctrl cmfb_hp
cf4xp f4xp vss 100f
cf4xn f4xn vss 100f

}
    return $text
}

# Wire load of the core on one side of a net pair in differential mode, from the extracted
# loads of spice/core_wires.spice: everything on the p side, with its coupling to the n side
# counted twice.
proc model_fit::wire_load {net} {
    variable root
    set channel [open [file join $root spice core_wires.spice]]
    set text [read $channel]
    close $channel
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp {^cw\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} continue
        if {"${net}p" ni [list $a $b]} continue
        set weight [expr {"${net}n" in [list $a $b] ? 2.0 : 1.0}]
        set total [expr {$total + $weight * [Farads $value]}]
        incr found
    }
    if {$found == 0} {
        error "model_fit: no wire loads on ${net}p in spice/core_wires.spice"
    }
    return $total
}

proc model_fit::Farads {value} {
    if {![regexp {^([0-9.eE+-]+)(f|p)?$} $value -> number prefix]} {
        error "model_fit: capacitance '$value' not understood"
    }
    return [expr {$number * ($prefix eq "f" ? 1e-15 : ($prefix eq "p" ? 1e-12 : 1.0))}]
}

# The fixture's output load on lp, bp and hp, from bench::fixture
proc model_fit::output_load {} {
    if {![regexp -line {^cloadbpp bpp 0 (\S+)$} [bench::fixture] -> value]} {
        error "model_fit: no bp load in bench::fixture"
    }
    return [Farads $value]
}

proc model_fit::blocks {code gm_codes} {
    set hp [expr {[wire_load hp] + [output_load]}]
    set d [wire_load d]
    set body [string map [list {{hpload}} $hp {{dload}} $d] [block_deck $code $gm_codes]]
    append body "[bench::precise].options gminsteps=0\n.ac lin 20 1meg 20meg\n"

    # Side admittance of a port pair driven at +-0.5 V: the current it draws from the source.
    # One sweep from 1 to 20 MHz gives both points; the levels come from its DC solution.
    set control "ac lin 20 1meg 20meg
let gm = i(vgop) - i(vgon)
let yota_in = -(i(vgip) - i(vgin))
let yota_out = -(i(voop) - i(voon))
let ycap_bp = -(i(vcbp) - i(vcbn))
let ycap_lp = -(i(vclp) - i(vcln))
let yf_y2 = -(i(vf2p) - i(vf2n))
let yf_y3 = -(i(vf3p) - i(vf3n))
let yshadow = -(i(vsfp) - i(vsfn))
let k_in = v(f1xp) - v(f1xn)
let k_lp = v(f2xp) - v(f2xn)
let k_bp = v(f3xp) - v(f3xn)
let k_d = (v(f4xp) - v(f4xn)) / (v(sfdp) - v(sfdn))
let a_filter = v(sfdp) - v(sfdn)
"
    foreach other $gm_codes {
        append control "let gm_code_$other = mag(i(vg${other}op)\[19\] - i(vg${other}on)\[19\])\nprint gm_code_$other\n"
    }
    set vectors {gm yota_in yota_out ycap_bp ycap_lp yf_y2 yf_y3 yshadow k_in k_lp k_bp k_d a_filter}
    foreach vector $vectors {
        foreach tag {low high} index {0 19} {
            append control "let ${vector}_${tag}_re = real(${vector}\[$index\])\nlet ${vector}_${tag}_im = imag(${vector}\[$index\])\n"
            append control "print ${vector}_${tag}_re ${vector}_${tag}_im\n"
        }
    }
    append control "let f_low = real(frequency\[0\])\nlet f_high = real(frequency\[19\])\nprint f_low f_high
setplot previous
let block_vcm = v(vcm)
let block_ntune = v(ntune)
let block_f1x = (v(f1xp) + v(f1xn)) / 2 - v(vcm)
let block_f2x = (v(f2xp) + v(f2xn)) / 2 - v(vcm)
let block_f3x = (v(f3xp) + v(f3xn)) / 2 - v(vcm)
let block_f4x = (v(f4xp) + v(f4xn)) / 2 - v(vcm)
let block_sfd = (v(sfdp) + v(sfdn)) / 2 - v(vcm)
print block_vcm block_ntune block_f1x block_f2x block_f3x block_f4x block_sfd
"
    set log [bench::ngspice [bench::deck model_blocks "situtune block runs for the model at code $code" $body $control 0 "" 0]]
    if {abs([bench::value $log f_low] - 1e6) > 1 || abs([bench::value $log f_high] - 20e6) > 1} {
        error "model_fit: the block sweep's end points are not 1 and 20 MHz"
    }
    foreach level {block_f1x block_f2x block_f3x block_f4x block_sfd} {
        if {abs([bench::value $log $level]) > 0.1} {
            error "model_fit: $level is [bench::value $log $level] V off vcm in the block runs"
        }
    }
    set result [dict create vcm [bench::value $log block_vcm] ntune [bench::value $log block_ntune]]

    # The deck solves its DC state from zero, without the warm start's nodesets, so its bias
    # must be the filter's own at the code, from the bench's warm start.
    set channel [open [file join [bench::dir] warm_$code.op]]
    set op [read $channel]
    close $channel
    foreach {name node} {vcm vcm ntune xdut.ntune} {
        if {![regexp -line "^\\s*[string map {. \.} $node]\\s*=\\s*(\\S+)" $op -> value]} {
            error "model_fit: no $node in the warm start at code $code"
        }
        if {abs([dict get $result $name] - $value) > 2e-3} {
            error "model_fit: $name is [dict get $result $name] V in the block runs and $value V in the filter at code $code"
        }
    }
    foreach vector $vectors {
        foreach tag {low high} {
            dict set result ${vector}_$tag [list [bench::value $log ${vector}_${tag}_re] [bench::value $log ${vector}_${tag}_im]]
        }
    }
    foreach other $gm_codes {
        dict set result gm_code_$other [bench::value $log gm_code_$other]
    }
    dict set result hp_extra $hp
    dict set result d_extra $d
    return [dict merge $result [calibration_blocks $d]]
}

# The shadow in calibration mode: its gain and, from a slow ramp of the differential input
# (0.4 V either way over 1 us at the shadow, 40 mV at the limiter), the pair's limit and
# the limiter's threshold. A DC sweep through the limiter's threshold took 4 minutes of
# gmin and source stepping, where the ramp takes seconds.
proc model_fit::calibration_blocks {d} {
    set body "
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u
rrefshunt ibias 0 1g
xbias vdd vss ibias vcm nbias pbias bias
vcalc calc 0 {vdd}
vcalcb calcb 0 0
[string map [list {{dload}} $d] {* SHADOW IN CALIBRATION MODE, INTO THE FOLLOWER'S Y4
* Its input is one differential source, ramped slowly for the pair's limit.
vsc sc 0 dc 0 ac 1 pwl(0 0 0.1u 0 0.2u -0.4 1.2u 0.4)
escp scp vcm sc 0 0.5
escn scn vcm sc 0 -0.5
xsc vdd vss scp scn scdp scdn vcm nbias pbias calc calcb shadow
cscdp scdp vss {dload}
cscdn scdn vss {dload}
xf5 vdd vss vcm vcm vcm vcm vcm vcm scdp scdn f5xp f5xn vcm vcm nbias pbias f5ctrl fdccii
xf5cm vdd vss f5xp f5xn vcm nbias f5ctrl cmfb_hp
cf5xp f5xp vss 100f
cf5xn f5xn vss 100f

* LIMITER IN CALIBRATION MODE
* Driven from the same swept source, at a tenth, for its threshold.
elip lip vcm sc 0 0.05
elin lin vcm sc 0 -0.05
xlim vdd vss lip lin calc calcb nbias limosc limiter
}][bench::precise].options gminsteps=0
.ac lin 20 1meg 20meg
"
    set sweep [file join [bench::dir] model_limit]
    set control "ac lin 20 1meg 20meg
let a_cal = v(scdp) - v(scdn)
let a_cal_low_re = real(a_cal\[0\])
let a_cal_low_im = imag(a_cal\[0\])
let a_cal_high_re = real(a_cal\[19\])
let a_cal_high_im = imag(a_cal\[19\])
print a_cal_low_re a_cal_low_im a_cal_high_re a_cal_high_im
setplot previous
let block_scd = (v(scdp) + v(scdn)) / 2 - v(vcm)
let block_f5x = (v(f5xp) + v(f5xn)) / 2 - v(vcm)
print block_scd block_f5x
tran 2n 1.2u
echo \"level_plot = \$curplot\"
let start_scd = (v(scdp)\[0\] + v(scdn)\[0\]) / 2 - v(vcm)\[0\]
let start_f5x = (v(f5xp)\[0\] + v(f5xn)\[0\]) / 2 - v(vcm)\[0\]
print start_scd start_f5x
let dshadow = v(scdp) - v(scdn)
wrdata $sweep v(sc) dshadow v(limosc)
"
    set log [bench::ngspice [bench::deck model_calibration "situtune calibration-mode shadow and limiter for the model" $body $control 0 "" 0]]
    # The ramp's transient solves its own first point, so its levels are checked there too.
    foreach level {block_scd block_f5x start_scd start_f5x} {
        if {abs([bench::value $log $level]) > 0.1} {
            error "model_fit: $level is [bench::value $log $level] V off vcm in the calibration-mode block runs"
        }
    }
    set result [dict create]
    foreach tag {low high} {
        dict set result a_cal_$tag [list [bench::value $log a_cal_${tag}_re] [bench::value $log a_cal_${tag}_im]]
    }
    lassign [measure::read_tran $sweep 3] time vectors
    lassign $vectors input shadow limiter
    dict set result limit [Limit $time $input $shadow]
    dict set result threshold [Threshold $time $input $limiter [expr {[bench::vdd] / 2}]]
    return $result
}

# The rising part of the ramp, from 0.2 us on
proc model_fit::Rising {time input output} {
    set x {}
    set y {}
    foreach t $time a $input b $output {
        if {$t >= 0.2e-6} {
            lappend x $a
            lappend y $b
        }
    }
    if {[llength $x] < 50} {
        error "model_fit: the ramp has [llength $x] points"
    }
    return [list $x $y]
}

# v_lim of A v_lim tanh(x / v_lim): the largest output over the slope at zero, the slope
# fitted over the 40 mV about zero
proc model_fit::Limit {time input output} {
    lassign [Rising $time $input $output] x y
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach a $x b $y {
        if {abs($a) <= 0.02} {
            incr n
            set sx [expr {$sx + $a}]
            set sy [expr {$sy + $b}]
            set sxx [expr {$sxx + $a * $a}]
            set sxy [expr {$sxy + $a * $b}]
        }
    }
    if {$n < 5} {
        error "model_fit: $n ramp points within 20 mV of zero"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope <= 0} {
        error "model_fit: the pair's slope at zero is $slope"
    }
    set high [expr {([lindex $y end] - [lindex $y 0]) / 2.0}]
    return [expr {$high / $slope}]
}

# Input at which the limiter's output first crosses half the supply on the rising ramp,
# scaled to hp
proc model_fit::Threshold {time input output half} {
    lassign [Rising $time $input $output] x y
    for {set i 0} {$i < [llength $x] - 1} {incr i} {
        set a [lindex $y $i]
        set b [lindex $y [expr {$i + 1}]]
        if {$a < $half && $b >= $half} {
            set at [expr {[lindex $x $i] + ($half - $a) / ($b - $a)
                * ([lindex $x [expr {$i + 1}]] - [lindex $x $i])}]
            return [expr {$at * 0.1}]
        }
    }
    error "model_fit: the limiter's output does not cross [format %.2f $half] V on the ramp"
}

# PARAMETERS FROM THE BLOCKS
# Node capacitance is the imaginary part of the summed side admittances over omega, and
# the output conductance their real part, at 20 MHz. The follower's gains are taken at
# 1 MHz and its pole from the Y1 path's extra phase at 20 MHz; the shadow's likewise.
proc model_fit::from_blocks {blocks code gm_codes} {
    set omega [expr {2 * acos(-1) * 20e6}]
    set omega_low [expr {2 * acos(-1) * 1e6}]
    set im {{blocks name} {lindex [dict get $blocks ${name}_high] 1}}
    set re {{blocks name} {lindex [dict get $blocks ${name}_high] 0}}
    set bp_im [expr {[apply $im $blocks yota_out] + [apply $im $blocks ycap_bp] + [apply $im $blocks yota_in]
        + [apply $im $blocks yf_y3] + [apply $im $blocks yshadow]}]
    set lp_im [expr {[apply $im $blocks yota_out] + [apply $im $blocks ycap_lp] + [apply $im $blocks yf_y2]}]
    set extra [expr {[wire_load bp] + [output_load]}]
    set c_bp [expr {$bp_im / $omega + $extra}]
    set c_lp [expr {$lp_im / $omega + [wire_load lp] + [output_load]}]
    set g_bp [expr {[apply $re $blocks yota_out] + [apply $re $blocks yota_in] + [apply $re $blocks yf_y3]
        + [apply $re $blocks yshadow] + [apply $re $blocks ycap_bp]}]
    set g_lp [expr {[apply $re $blocks yota_out] + [apply $re $blocks yf_y2] + [apply $re $blocks ycap_lp]}]

    set p [dict create c_bp $c_bp c_lp $c_lp g_bp $g_bp g_lp $g_lp vdd [bench::vdd]]
    foreach name {k_in k_lp k_bp k_d a_filter a_cal} {
        dict set p $name [Magnitude [dict get $blocks ${name}_low]]
    }
    dict set p tau_f [Lag [dict get $blocks k_in_low] [dict get $blocks k_in_high] $omega_low $omega]
    dict set p tau_d [Lag [dict get $blocks a_filter_low] [dict get $blocks a_filter_high] $omega_low $omega]
    dict set p v_lim [dict get $blocks limit]
    dict set p v_th [dict get $blocks threshold]

    # gm(code) through the lowest, the main and the highest code; the codes between check it.
    set gm [Magnitude [dict get $blocks gm_high]]
    dict set blocks gm_code_$code $gm
    set fitted [lsort -integer [list [lindex $gm_codes 0] $code [lindex $gm_codes end]]]
    set points {}
    foreach other $fitted {
        lappend points [expr {14 + $other + 0.5}] [dict get $blocks gm_code_$other]
    }
    lassign [GmLaw {*}$points] g_unit n_spec rs
    dict set p g_unit $g_unit
    dict set p n_spec $n_spec
    dict set p rs $rs
    dict set p gm $gm
    foreach other [lrange $gm_codes 1 end-1] {
        set law [GmAt $g_unit $n_spec $rs [expr {14 + $other + 0.5}]]
        dict set p gm_law_error_$other [expr {100.0 * ($law / [dict get $blocks gm_code_$other] - 1)}]
    }
    return $p
}

proc model_fit::Magnitude {pair} {
    lassign $pair re im
    return [expr {hypot($re, $im)}]
}

# The time constant of one pole that loses the phase between the two frequencies:
# atan(w_high tau) - atan(w_low tau) = lag, solved for the smaller root
proc model_fit::Lag {low high omega_low omega_high} {
    set phase_low [expr {atan2([lindex $low 1], [lindex $low 0])}]
    set phase_high [expr {atan2([lindex $high 1], [lindex $high 0])}]
    set lag [expr {$phase_low - $phase_high}]
    set pi [expr {acos(-1)}]
    while {$lag > $pi} {set lag [expr {$lag - 2 * $pi}]}
    while {$lag < -$pi} {set lag [expr {$lag + 2 * $pi}]}
    if {$lag < 0 || $lag > $pi / 4} {
        error "model_fit: a lag of [format %.1f [expr {$lag * 180 / $pi}]] degrees is no single pole"
    }
    if {$lag == 0} {
        return 0.0
    }
    set t [expr {tan($lag)}]
    set a [expr {$t * $omega_high * $omega_low}]
    set b [expr {$omega_high - $omega_low}]
    set discriminant [expr {$b * $b - 4 * $a * $t}]
    if {$discriminant < 0} {
        error "model_fit: no single pole loses [format %.1f [expr {$lag * 180 / $pi}]] degrees between the two frequencies"
    }
    return [expr {($b - sqrt($discriminant)) / (2 * $a)}]
}

# The input device's gm, g_unit N 2 / (1 + sqrt(1 + 4 N / n_spec)), degenerated by rs
proc model_fit::GmAt {g_unit n_spec rs units} {
    set g1 [expr {$g_unit * $units * 2 / (1 + sqrt(1 + 4 * $units / $n_spec))}]
    return [expr {$g1 / (1 + $g1 * $rs)}]
}

# g_unit, n_spec and rs through three points. For a given n_spec, 1/gm is linear in
# 1/g_unit and rs, so the outer two points set those and n_spec is bisected on the middle one.
proc model_fit::GmLaw {n1 g1 n2 g2 n3 g3} {
    set solve {{n1 g1 n2 g2 n3 g3 spec} {
        set h1 [expr {2 * $n1 / (1 + sqrt(1 + 4 * $n1 / $spec))}]
        set h2 [expr {2 * $n2 / (1 + sqrt(1 + 4 * $n2 / $spec))}]
        set h3 [expr {2 * $n3 / (1 + sqrt(1 + 4 * $n3 / $spec))}]
        set u [expr {(1 / $g1 - 1 / $g3) / (1 / $h1 - 1 / $h3)}]
        set rs [expr {1 / $g1 - $u / $h1}]
        return [list [expr {1 / $g2 - $u / $h2 - $rs}] $u $rs]
    }}
    set low 0.01
    set high 1e6
    set r_low [lindex [apply $solve $n1 $g1 $n2 $g2 $n3 $g3 $low] 0]
    set r_high [lindex [apply $solve $n1 $g1 $n2 $g2 $n3 $g3 $high] 0]
    if {($r_low > 0) == ($r_high > 0)} {
        error "model_fit: no n_spec between $low and $high fits gm [format %.3g/%.3g/%.3g $g1 $g2 $g3] S"
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set r [lindex [apply $solve $n1 $g1 $n2 $g2 $n3 $g3 $middle] 0]
        if {($r > 0) == ($r_low > 0)} {
            set low $middle
            set r_low $r
        } else {
            set high $middle
        }
    }
    lassign [apply $solve $n1 $g1 $n2 $g2 $n3 $g3 $middle] residual u rs
    if {$u <= 0 || $rs < 0} {
        error "model_fit: the gm law through [format %.3g/%.3g/%.3g $g1 $g2 $g3] S has g_unit 1/$u and rs $rs"
    }
    return [list [expr {1 / $u}] $middle $rs]
}

# MODEL RUNS
# A deck of the model alone, with the model card from the parameters
proc model_fit::card {name parameters} {
    set text ".model $name situtune_biquad"
    dict for {key value} $parameters {
        if {$key eq "gm" || [string match gm_law_error_* $key]} {
            continue
        }
        append text "\n+ $key=[format %.6g $value]"
    }
    return $text
}

proc model_fit::run {name title body control} {
    set path [file join [bench::dir] $name.sp]
    set channel [open $path w]
    puts $channel "* $title\n$body\n.control\nset num_threads=1\n[bench::mark_analyses $control]\n.endc\n.end"
    close $channel
    return [bench::ngspice $path]
}

proc model_fit::code_lines {code {cal 0}} {
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "vc$bit c$bit 0 [expr {($code >> $bit) & 1 ? [bench::vdd] : 0}]\n"
    }
    if {$cal} {
        append text "vcal cal 0 pwl(0 0 0.2u 0 0.201u [bench::vdd])\n"
        append text "vkick kick 0 pwl(0 0 0.2u 0 0.201u [bench::vdd] 0.3u [bench::vdd] 0.301u 0)\n"
    } else {
        append text "vcal cal 0 0\nvkick kick 0 0\n"
    }
    return $text
}

# The model's bandpass f0 and Q at the code
proc model_fit::model_bandpass {parameters code} {
    set data [file join [bench::dir] model_bandpass_$code]
    set body "[card biquad $parameters]
vin vin 0 dc 0 ac 1
[code_lines $code]
nmodel vin hp bp lp d osc c0 c1 c2 c3 c4 c5 c6 cal kick biquad
"
    run model_bandpass "situtune model bandpass at code $code" $body "ac dec 100 2meg 200meg\nwrdata $data v(bp)\n"
    lassign [measure::read_ac $data 1] freq vectors
    return [measure::bandpass $freq [lindex $vectors 0]]
}

# The count of the model's oscillation in calibration mode at the code, over the same
# span as the transistor run (0.9 to 1.5 us after cal at 0.2 us)
proc model_fit::model_count {parameters code} {
    variable window
    set data [file join [bench::dir] model_osc_$code]
    set body "[card biquad $parameters]
vin vin 0 0
[code_lines $code 1]
nmodel vin hp bp lp d osc c0 c1 c2 c3 c4 c5 c6 cal kick biquad
"
    run model_osc "situtune model oscillation at code $code" $body "tran 0.2n 1.5u\nwrdata $data v(osc)\n"
    lassign [measure::read_tran $data 1] time vectors
    set half [expr {[bench::vdd] / 2}]
    return [expr {[measure::edge_phase $time [lindex $vectors 0] $half 0.9e-6 1.4e-6] / 0.5e-6 * $window}]
}

# TRANSISTOR RUN
# The count of the transistors' oscillation at one code, as one trial of common::osc_search
proc model_fit::transistor_count {code} {
    variable window
    set half [expr {[bench::vdd] / 2}]
    set data [file join [bench::dir] fit_osc_$code]
    set sources [bench::code_sources $code]
    regsub {vcal cal 0 0} $sources {vcal cal 0 pwl(0 0 0.2u 0 0.201u {vdd})} sources
    regsub {vkick kick 0 0} $sources {vkick kick 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.3u {vdd} 0.301u 0)} sources
    set body "[bench::fixture quiet]$sources[bench::top].tran 1n 1.5u\n"
    set control "[bench::level_save] v(osc)\ntran 1n 1.5u\n[bench::level_probe start]wrdata $data v(osc)\n"
    bench::ngspice [bench::deck fit_osc "situtune calibration-mode oscillation at code $code" $body $control 0 "" 3]
    lassign [measure::read_tran $data 1] time vectors
    return [expr {[measure::edge_phase $time [lindex $vectors 0] $half 0.9e-6 1.4e-6] / 0.5e-6 * $window}]
}

# FIT
# Block parameters at the code, then k_osc fitted so that the model's count matches the
# transistors' at one code: the code itself, or with seek the code where the model crosses
# the logic's target. The first crossing comes from k_osc = 0.96, the middle of the fitted
# values over the corners (0.96 to 0.97 at code 64, 0.94 to 0.98 at the crossing), and
# where the fitted model crosses more than a code away from the fitting code, the fit is
# made again there, in at most three transistor runs. Each fit ends within half a code step in
# at most four model runs, or fails. Returns the parameters, the model's code, the
# transistors' count at each fitting code and the fit's figures.
proc model_fit::parameters {{code 64} {seek 1}} {
    set gm_codes {0 24 127}
    set blocks [blocks $code $gm_codes]
    set p [from_blocks $blocks $code $gm_codes]
    dict set p k_osc 0.96
    set target [common::logic_target]

    set fit [expr {$seek ? [model_search $p $target] : $code}]
    set counts {}
    for {set run 0} {$run < 3} {incr run} {
        lassign [FitAt $p $fit] p count model step
        dict set counts $fit $count
        set search [model_search $p $target]
        if {!$seek || abs($search - $fit) <= 1} {
            return [dict create parameters $p fit_code $fit model_code $search transistor_count $count \
                transistor_counts $counts model_count $model error_steps [expr {($model / $count - 1) / $step}] \
                step_pct [expr {100 * $step}] transistor_runs [expr {$run + 1}] blocks $blocks]
        }
        set fit $search
    }
    error "model_fit: the fitted model still crosses at code $search after fits at three codes"
}

# k_osc fitted at one code. The step is the model's count from this code to the next.
proc model_fit::FitAt {p code} {
    set count [transistor_count $code]
    set next [expr {$code < 127 ? $code + 1 : $code - 1}]
    for {set round 0} {$round < 4} {incr round} {
        set model [model_count $p $code]
        set step [expr {abs([model_count $p $next] / $model - 1)}]
        set error [expr {$model / $count - 1}]
        if {abs($error) <= $step / 2} {
            return [list $p $count $model $step]
        }
        dict set p k_osc [expr {[dict get $p k_osc] * $count / $model}]
    }
    error "model_fit: the model's count at code $code stays [format %.2f%% [expr {100 * $error}]] from the transistors' after four runs"
}

# The model's own search on the target, with the current parameters, by the logic's rule
proc model_fit::model_search {p target} {
    set code 0
    for {set bit 64} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code + $bit}]
        if {[model_count $p $trial] <= $target} {
            set code $trial
        }
    }
    return $code
}
