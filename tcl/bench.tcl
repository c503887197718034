# Deck writing and ngspice runs shared by the command benches

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    variable cputime 0.0
    variable fallbacks 0
}

# SIGNOFF ENVIRONMENT

proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::dir {} {
    return [setting DIR]
}

proc bench::vdd {} {
    return [setting VDD]
}

# DECKS

# Every deck loads the corner's header and the leaf cells that signoff hands over, then
# the levels above them, which are plain SPICE kept out of the cell list.
# A bench that edits the circuit (a loop opened for its gain) passes the edited text of
# netlist as circuit; it replaces the three files that it was read from. KLU factors the
# extracted core's matrix in about half the time of ngspice's default solver. A deck with a
# noise analysis passes klu 0, because KLU breaks .noise in ngspice.
proc bench::deck {name title body control {logic 0} {circuit ""} {levels 1} {klu 1}} {
    variable root
    variable cells
    foreach file [list [setting HEADER] [setting NETLIST] $cells] {
        if {![file readable $file]} {
            error "bench: cannot read $file"
        }
    }
    set lines [list "* $title"]
    if {$klu} {
        lappend lines ".options klu"
    }
    lappend lines ".include [setting HEADER]"
    lappend lines ".include $cells"
    if {$circuit eq ""} {
        lappend lines ".include [setting NETLIST]"
        lappend lines ".include $root/spice/core.spice"
        lappend lines ".include $root/spice/situtune.spice"
    } else {
        set path [file join [dir] $name.cir]
        set channel [open $path w]
        puts $channel $circuit
        close $channel
        lappend lines ".include $path"
    }
    if {$logic} {
        set model [file join $root build logic situtune_cal_sim.spice]
        if {![file readable $model]} {
            error "bench: $model is missing (make logic)"
        }
        lappend lines ".include $model" ".include $root/spice/logic.spice"
    }
    lappend lines $body
    if {$levels != 0} {
        variable warm
        lappend lines ".options gminsteps=0"
        if {$warm ne ""} {
            lappend lines ".include $warm"
        }
    }
    lappend lines ".control" "set num_threads=1"
    if {$levels == 1} {
        set control "[level_probe]$control"
    } elseif {$levels == 2} {
        set control "[level_save]\n$control\n[level_probe start]"
    }
    lappend lines [mark_analyses $control]
    lappend lines ".endc" ".end"
    set path [file join [dir] $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Every analysis in the control text names the plot it left current. An analysis that
# failed without an error leaves the previous plot current, and bench::ngspice refuses a
# name that repeats.
proc bench::mark_analyses {control} {
    set text ""
    foreach line [split $control \n] {
        append text $line \n
        if {[regexp {^\s*(ac|dc|op|tran|noise|run)(\s|$)} $line]} {
            append text "echo \"analysis_plot = \$curplot\"\n"
        }
    }
    return $text
}

# OPERATING POINT
# Every deck that starts from a DC solution prints its levels first, and bench::ngspice
# refuses a run whose levels are off. ngspice can settle on a second DC state, or fall
# back to a transient operating point, and say no more than a note.
variable bench::levels {
    vcm   v(vcm)
    nbias v(xdut.nbias)
    ntune v(xdut.ntune)
    hp_cm (v(hpp)+v(hpn))/2
    bp_cm (v(bpp)+v(bpn))/2
    lp_cm (v(lpp)+v(lpn))/2
    d_cm  (v(xdut.xcore.dp)+v(xdut.xcore.dn))/2
    servo v(xdut.xcore.xshadow.vg)
}

# With levels 1 the deck runs an op first; with 2 (a deck whose transient starts from
# its own DC solution, such as one with the logic) the levels are read at its first point;
# with 3 the deck runs several analyses and prints the levels of each itself. After an AC
# run, level_probe ac reads them from the operating point that the run kept (keepopinfo,
# set by bench::precise), which saves a second DC solution.
proc bench::level_probe {{when op}} {
    variable levels
    set text [dict get {op "op\n" start "" ac "setplot previous\n"} $when]
    append text "echo \"level_plot = \$curplot\"\n"
    foreach {name expression} $levels {
        if {$when ne "start"} {
            append text "let level_$name = $expression\n"
        } else {
            append text "let start_$name = $expression\nlet level_$name = start_$name\[0\]\n"
        }
        append text "print level_$name\n"
    }
    return $text
}

proc bench::level_save {} {
    variable levels
    set nodes {}
    foreach {name expression} $levels {
        foreach node [regexp -all -inline {v\([^)]+\)} $expression] {
            lappend nodes $node
        }
    }
    return "save [lsort -unique $nodes]"
}

# Every set of levels that the deck printed, checked against the working state. A deck
# that runs several analyses prints one set before each.
proc bench::check_levels {text log} {
    variable levels
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set sets {}
    foreach {name expression} $levels {
        set found [regexp -all -inline -line "^\\s*level_$name\\s*=\\s*($number)" $text]
        if {$found eq {}} {
            error "bench: no value of level_$name in $log"
        }
        dict set sets $name [lmap {line value} $found {set value}]
    }
    set count [llength [dict get $sets vcm]]
    foreach {name expression} $levels {
        if {[llength [dict get $sets $name]] != $count} {
            error "bench: $log printed [llength [dict get $sets $name]] values of level_$name and $count of level_vcm"
        }
    }

    # Each set comes from the plot of its own analysis. An analysis that failed without an
    # error leaves the previous plot current, so its name would repeat.
    set plots [lmap {line plot} [regexp -all -inline -line {^\s*level_plot = (\S+)\s*$} $text] {set plot}]
    if {[llength $plots] != $count} {
        error "bench: $log printed [llength $plots] plot names for $count sets of levels"
    }
    if {[llength [lsort -unique $plots]] != $count} {
        error "bench: $log read two sets of levels from one plot ([join $plots {, }]), so an analysis did not run"
    }
    for {set index 0} {$index < $count} {incr index} {
        set value {}
        foreach {name expression} $levels {
            dict set value $name [lindex [dict get $sets $name] $index]
        }
        check_level_set $value $log
    }
}

proc bench::check_level_set {value log} {
    set vdd [vdd]
    set vcm [dict get $value vcm]
    set faults {}
    if {$vcm < 0.55 * $vdd || $vcm > 0.7 * $vdd} {
        lappend faults "vcm at $vcm V"
    }
    foreach name {hp_cm bp_cm lp_cm d_cm} {
        if {abs([dict get $value $name] - $vcm) > 0.1} {
            lappend faults "$name at [dict get $value $name] V"
        }
    }
    foreach name {nbias ntune} {
        if {[dict get $value $name] < 0.3} {
            lappend faults "$name at [dict get $value $name] V"
        }
    }
    set servo [dict get $value servo]
    if {$servo < 0.03 || $servo > $vdd - 0.05} {
        lappend faults "servo gate at $servo V"
    }
    if {$faults ne {}} {
        error "bench: the operating point in $log is not the working state: [join $faults {, }]"
    }
}

# WARM START
# From zero the extracted core's DC solution takes gmin and source stepping, about 5000
# Newton iterations and 9 s a run. A bench therefore solves it once and hands it to its
# later decks as a nodeset, from which an operating point takes 10 to 40 iterations. Two
# are written. The one for a deck that runs a single code holds every node of the circuit
# at that code. The one for a deck that steps through codes holds the bias and the core
# only, without the interiors of the resistor strings (CMFB sense and vcm divider): the
# DAC and the kit-cell drivers differ from code to code, and a nodeset on them at the
# wrong code keeps Newton from converging. With that set, Newton still fails at ff_cold
# and in some mismatch samples, and gmin stepping then fails after about 4000 iterations
# before source stepping finds the state, so every deck that solves a DC state skips gmin
# stepping (5 s an operating point at ff_cold instead of 15). A nodeset is only a guess:
# every deck still checks its own levels.
variable bench::warm ""

# From a nodeset the default reltol of 1e-3 can stop Newton 0.2 mV short on ntune (code
# 127 at tt), 0.25% of f0, so the DC and AC decks solve to 1e-4.
proc bench::precise {} {
    return ".options reltol=1e-4 keepopinfo\n"
}

# Solves the DC state at code with the input quiet, writes both nodesets, and makes the
# stepping one the default for later decks. Returns the path of the single-code one.
proc bench::warm_start {{code 64}} {
    variable warm
    set stepping [file join [dir] nodeset.spice]
    set single [file join [dir] nodeset_$code.spice]
    set voltages [file join [dir] warm_$code.op]
    set warm ""
    file delete $stepping $single $voltages
    set body "[precise][fixture quiet][code_sources $code][top]"
    set log [ngspice [deck warm_$code "situtune operating point at code $code for the warm start" $body "print all > $voltages\n"]]
    WarmNodesets $voltages $stepping $single

    # A state that a transient operating point left is solved again by Newton alone from
    # every node of it, so that the nodesets hold a DC solution.
    if {[regexp {(?i)transient op started} $log]} {
        set warm $single
        set log [ngspice [deck warm_${code}_newton "situtune operating point at code $code from the transient one" \
            ".options gminsteps=0 srcsteps=0\n$body" "print all > $voltages\n"]]
        if {[regexp {(?i)transient op started|source stepping} $log]} {
            error "bench: Newton did not converge from the transient operating point at code $code"
        }
        puts stderr "bench: the warm start at code $code converged by Newton from the transient operating point"
        WarmNodesets $voltages $stepping $single
    }
    set warm $stepping
    return $single
}

proc bench::WarmNodesets {voltages stepping single} {
    set channel [open $voltages]
    set text [read $channel]
    close $channel
    set all {}
    set core {}
    foreach {line node value} [regexp -all -inline -line {^\s*([^\s=#]+)\s*=\s*(\S+)\s*$} $text] {
        if {[regexp {^(vcm|[hbl]p[pn]|inp|inn|xdut\..*)$} $node]} {
            lappend all ".nodeset v($node)=$value"
        }
        if {[regexp {^(vcm|[hbl]p[pn]|xdut\.(nbias|pbias|ntune|xcore\..*|xbias\..*))$} $node]
                && ![regexp {^xdut\.(xcore\.xcm|xbias\.xdv)} $node]} {
            lappend core ".nodeset v($node)=$value"
        }
    }
    if {[llength $core] < 20} {
        error "bench: the warm start found [llength $core] nodes in $voltages"
    }
    foreach {path lines} [list $stepping $core $single $all] {
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
}

# The text of the leaf cells and the levels above them, for a bench that edits it
proc bench::netlist {} {
    variable root
    set text ""
    foreach file [list [setting NETLIST] $root/spice/core.spice $root/spice/situtune.spice] {
        set channel [open $file]
        append text [read $channel] \n
        close $channel
    }
    return $text
}

# Supply, reference current and the input driver of about 1 kOhm per side, common mode at
# vcm. The input is an AC source, a quiet one, or the caller's own lines. A ramped supply
# brings the supply and the reference current up together over 1 us.
proc bench::fixture {{inputs ac} {supply steady}} {
    if {$supply eq "ramp"} {
        set text {
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
iref vdd ibias pwl(0 0 1u 10u)
rrefshunt ibias 0 1g
}
    } else {
        set text {
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u
rrefshunt ibias 0 1g
}
    }
    switch -- $inputs {
        ac {
            append text {
vinp inps vcm dc 0 ac 0.5
vinn inns vcm dc 0 ac -0.5
rinp inps inp 1k
rinn inns inn 1k
}
        }
        quiet {
            append text {
vinp inps vcm dc 0
vinn inns vcm dc 0
rinp inps inp 1k
rinn inns inn 1k
}
        }
        default {
            append text $inputs
        }
    }
    append text {
cloadlpp lpp 0 50f
cloadlpn lpn 0 50f
cloadbpp bpp 0 50f
cloadbpn bpn 0 50f
cloadhpp hpp 0 50f
cloadhpn hpn 0 50f
cloadvcm vcm 0 50f
}
    return $text
}

# DC levels on the inputs of the kit-cell drivers that stand where the logic's outputs land
proc bench::code_sources {code {cal 0} {kick 0}} {
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "vcode$bit c$bit 0 $level\n"
    }
    append text "vcal cal 0 [expr {$cal ? "{vdd}" : "0"}]\n"
    append text "vkick kick 0 [expr {$kick ? "{vdd}" : "0"}]\n"
    return $text
}

proc bench::top {} {
    return "xdut vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm ibias c0 c1 c2 c3 c4 c5 c6 cal kick osc situtune\n"
}

# RUNS

# CPU time of the finished child processes, from the kernel's count for this process
# (cutime and cstime of /proc/self/stat, in ticks of 10 ms).
proc bench::children_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc bench::ngspice {deck} {
    variable cputime
    set log [file rootname $deck].log
    set start [children_seconds]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    set cputime [expr {$cputime + [children_seconds] - $start}]
    foreach pattern {
        {(?in)^\s*error\M}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)simulation\(s\) aborted}
        {(?i)could not find}
        {(?i)no such vector}
        {(?i)measure.*failed}
        {(?i)\mfailed!}
    } {
        if {[regexp $pattern $text line]} {
            error "bench: ngspice reported '[string trim $line]' in $log"
        }
    }
    if {$status} {
        error "bench: ngspice exited with an error ($message), see $log"
    }
    if {[regexp {(?i)transient op started} $text]} {
        variable fallbacks
        incr fallbacks
        puts stderr "bench: $log fell back to a transient operating point"
    }
    set plots [lmap {line plot} [regexp -all -inline -line {^\s*analysis_plot = (\S+)\s*$} $text] {set plot}]
    if {[llength [lsort -unique $plots]] != [llength $plots]} {
        error "bench: an analysis in $log left the plot of the one before it ([join $plots {, }])"
    }
    if {[regexp -line {^\s*level_vcm\s*=} $text]} {
        check_levels $text $log
    }
    return $text
}

# A value that the deck printed as 'name = number'. A measurement that is missing fails.
proc bench::value {text name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line -nocase "^\\s*[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $name]\\s*=\\s*($number)" $text -> value]} {
        error "bench: no value of $name in the ngspice output"
    }
    return $value
}

proc bench::figure {name value {format %.4g}} {
    if {![string is double -strict $value]} {
        error "bench: figure $name is not a number ($value)"
    }
    puts "$name = [format $format $value]"
}

proc bench::cpu {name} {
    variable cputime
    variable fallbacks
    puts stderr [format "%s: %.1f s of ngspice CPU time" $name $cputime]
    puts stderr "$name: $fallbacks decks fell back to a transient operating point"
}
