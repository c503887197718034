# Filter-mode runs that several benches need: the bandpass at a code, and the AC trim search

namespace eval common {
    variable target 20e6
}

# Bandpass response at one code in filter mode; returns f0 and Q.
proc common::bandpass {name code} {
    set body "[bench::fixture][bench::code_sources $code][bench::top]"
    append body ".ac dec 100 2meg 200meg\n"
    set data [file join [bench::dir] $name.ac]
    set control "save v(bpp) v(bpn) v(inp) v(inn)\nrun\nlet hbp = (v(bpp)-v(bpn))/(v(inp)-v(inn))\nwrdata $data hbp\n"
    bench::ngspice [bench::deck $name "situtune bandpass at code $code" $body $control]
    lassign [measure::read_ac $data] freq vectors
    lassign [measure::bandpass $freq [lindex $vectors 0]] f0 q
    return [list $f0 $q]
}

# The logic's rule run on AC f0: the highest code whose f0 is not above the target.
proc common::trim {} {
    variable target
    return [measure::sar_search [list common::f0_at] $target]
}

proc common::f0_at {code} {
    return [lindex [bandpass trim$code $code] 0]
}

# |d/bp| at 20 MHz from a small-signal run. In calibration mode the filter loop has more
# than unit gain at DC too, so its balanced operating point is not one that a DC solution
# finds: ngspice falls back to a transient one, which stops anywhere on the growing
# oscillation or in a latched state. The calibration-mode deck therefore feeds the
# follower's d inputs from vcm, which opens that loop and leaves the shadow, its servo and
# its loads as they are; d loses only the gates of one input pair of the follower.
proc common::shadow_gain {code cal} {
    set body "[bench::fixture][bench::code_sources $code $cal][bench::top]"
    append body ".ac lin 1 20meg 20meg\n"
    set control {
save v(xdut.xcore.dp) v(xdut.xcore.dn) v(bpp) v(bpn)
run
let gain = mag((v(xdut.xcore.dp) - v(xdut.xcore.dn)) / (v(bpp) - v(bpn)))
print gain
}
    set circuit ""
    if {$cal} {
        set circuit [bench::netlist]
        if {![regsub -line {^(xsum vdd vss y1p y1n lpp lpn bpp bpn) dp dn } $circuit {\1 vcm vcm } circuit]} {
            error "shadow_gain: no follower instance in the core"
        }
    }
    set log [bench::ngspice [bench::deck gain${cal}_$code "situtune shadow gain at code $code, cal $cal" $body $control 0 $circuit]]
    return [bench::value $log gain]
}
