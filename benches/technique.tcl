set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

set dir [bench::dir]
set code 30
# afilt of 0.565, 1.13 and 1.22 aim at Q of 0.67, 1 and 1.15 with the trim of the core. The
# reference tap of the servo's divider sets afilt under 1.23, so a Q of 2 is out of reach.
foreach afilt {0.565 1.13 1.22} {
    set circuit [bench::netlist]
    if {![regsub -line {^(xshadow .* shadow)( afilt=\S+)?\s*$} $circuit "\\1 afilt=$afilt" circuit]} {
        error "technique: no shadow instance in the core"
    }
    set body "[bench::fixture][bench::code_sources $code][bench::top]"
    append body ".ac dec 100 1meg 200meg\n"
    set data [file join $dir technique_$afilt.ac]
    set control "run\nlet hbp = (v(bpp)-v(bpn))/(v(inp)-v(inn))\nwrdata $data hbp\n"
    bench::ngspice [bench::deck technique_$afilt "situtune bandpass with afilt $afilt" $body $control 0 $circuit]
    lassign [measure::read_ac $data] freq vectors
    lassign [measure::bandpass $freq [lindex $vectors 0]] f0 q peak
    set tag [string map {. p} $afilt]
    bench::figure f0_a${tag}_mhz [expr {$f0 / 1e6}]
    bench::figure q_a$tag $q
    bench::figure peak_a${tag}_db $peak
}
bench::cpu technique
