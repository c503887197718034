namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    variable cputime 0.0
    variable fallbacks 0
    variable resolved 0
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
    lappend lines ".options keepopinfo"
    lappend lines ".include [setting HEADER]"
    lappend lines ".include $cells"
    if {$circuit eq ""} {
        set path [file join [dir] core_loaded.spice]
        set channel [open $path w]
        puts $channel [core]
        close $channel
        lappend lines ".include [setting NETLIST]"
        lappend lines ".include $path"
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
    set path [file join [dir] $name.sp]
    lappend lines [mark_analyses $control $body [file rootname $path]_state]
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Every analysis in the control text names the plot it left current. An analysis that
# failed without an error leaves the previous plot current, and bench::ngspice refuses a
# name that repeats. With state, every analysis that solves a DC state (op, ac, noise, dc,
# or run of a deck whose own analysis is one of them) gets a number N, for bench::ngspice to
# solve its state again should it have come from a transient. An op writes its state to
# state_N at once. The others keep only the saved nodes of their operating point, so a
# second run of the deck with state_wanted set to N solves that operating point alone,
# writes it and stops.
proc bench::mark_analyses {control {body ""} {state ""}} {
    # wrnodev lowercases its file name, so the deck moves into the state's folder, whose path
    # may hold capitals, and names the file there.
    set text ""
    if {$state ne ""} {
        set name [file tail $state]
        if {$name ne [string tolower $name]} {
            error "bench: state file name $name has capitals, which wrnodev would lose"
        }
        append text "cd [file dirname $state]\nlet analysis_count = 0\nlet state_wanted = 0\n"
    }
    foreach line [split $control \n] {
        set command ""
        regexp {^\s*(ac|dc|op|tran|noise|run)(\s|$)} $line -> command
        if {$command eq "run"} {
            regexp -line {^\.(ac|dc|op|tran|noise)\M} $body -> command
        }
        set solves [expr {$state ne "" && $command in {ac dc op noise}}]
        if {$solves} {
            append text "let analysis_count = analysis_count + 1\n"
            if {$command ne "op"} {
                append text "if analysis_count = state_wanted\nop\nwrnodev ${name}_\$&analysis_count\nquit\nend\n"
            }
        }
        append text $line \n
        if {$command eq ""} {
            continue
        }
        append text "echo \"analysis_plot = \$curplot\"\n"
        if {$solves} {
            if {$command eq "op"} {
                append text "wrnodev ${name}_\$&analysis_count\n"
            }
            append text "echo \"analysis_state = \$&analysis_count\"\n"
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
    set sets {}
    foreach {name expression} $levels {
        set found [regexp -all -inline -line "^\\s*level_$name\\s*=\[ \t\]*(\\S+)" $text]
        if {$found eq {}} {
            error "bench: no value of level_$name in $log"
        }
        dict set sets $name [lmap {line value} $found {Number $value level_$name $log}]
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
    variable levels
    foreach {name expression} $levels {
        if {![dict exists $value $name]} {
            error "bench: a set of levels in $log has no level_$name"
        }
        Number [dict get $value $name] level_$name $log
    }
    set vdd [Number [vdd] SIGNOFF_VDD "the environment"]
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
    ngspice [deck warm_$code "situtune operating point at code $code for the warm start" $body "print all > $voltages\n"]
    WarmNodesets $voltages $stepping $single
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

# TRANSIENT OPERATING POINTS
# ngspice falls back to a transient operating point when Newton (and gmin and source
# stepping, where allowed) fails, and says no more than "Note: Transient op started" on
# stderr. Its end need not be a DC state. A DC or AC analysis that fell back is therefore
# solved again by Newton alone from the state it wrote, with every node of that state as a
# nodeset, and the bench fails where Newton does not converge. A transient that fell back
# starts from wherever that transient ended, so its levels must have been read at its first
# point (levels 2, or level_probe start after it).

# The analyses of a log in order, as dictionaries of plot, kind, fell (1 where a transient
# operating point preceded it), state (its state file's number, or "") and tag (the DC
# state that a deck of several marks with state_begin, or "").
proc bench::analyses {text} {
    set result {}
    set fell 0
    set tag ""
    foreach line [split $text \n] {
        if {[regexp {(?i)^\s*note: transient op started} $line]} {
            set fell 1
        } elseif {[regexp {^\s*state_begin = (\S+)\s*$} $line -> name]} {
            set tag $name
        } elseif {[regexp {^\s*state_end = (\S+)\s*$} $line]} {
            set tag ""
        } elseif {[regexp {^\s*analysis_plot = (\S+)\s*$} $line -> plot]} {
            if {![regexp {^([a-z]+)[0-9]+$} $plot -> kind]} {
                error "bench: analysis plot '$plot' has no kind"
            }
            lappend result [dict create plot $plot kind $kind fell $fell state "" tag $tag]
            set fell 0
        } elseif {[regexp {^\s*analysis_state = ([0-9]+)\s*$} $line -> number]} {
            if {$result eq {}} {
                error "bench: a state before any analysis"
            }
            lset result end [dict replace [lindex $result end] state $number]
        }
    }
    if {$fell} {
        error "bench: a transient operating point after the last analysis that the deck marked"
    }
    return $result
}

# Nodeset lines for every node of a state that wrnodev wrote (.ic lines)
proc bench::nodesets {text} {
    set lines {}
    foreach {line node value} [regexp -all -inline -line {^\s*\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "bench: state value '$value' of $node is not a number"
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {$lines eq {}} {
        error "bench: a state with no node voltages"
    }
    return $lines
}

# A copy of deck, named root.sp, with each line passed through the command edit, which
# returns the lines that stand for it
proc bench::Copy {deck root edit} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        lappend lines {*}[{*}$edit $line]
    }
    set channel [open $root.sp w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $root.sp
}

# The state of analysis number of deck, from the deck's own run where it wrote one (an op),
# or else from a run of the deck that stops once it has solved that state.
proc bench::State {deck number} {
    set state [file rootname $deck]_state_$number
    if {[file readable $state]} {
        return $state
    }
    set copy [Copy $deck [file rootname $deck]_state_run [list apply {{number line} {
        if {$line eq "let state_wanted = 0"} {
            return [list "let state_wanted = $number"]
        }
        return [list $line]
    }} $number]]
    Run $copy
    if {![file readable $state]} {
        error "bench: the state run of $deck wrote no state $number ([file rootname $copy].log)"
    }
    return $state
}

# Runs deck again by Newton alone from state: the warm start's nodesets are replaced by
# every node of the state, with gmin and source stepping off and up to 2000 Newton
# iterations, which the model's block deck at ss_cold needed where the default 100 did not
# converge. KLU is left out, because it
# cannot take a nodeset on a node without a diagonal element (one that only a voltage
# source and the control of a controlled source touch), and ngspice then stops with "out
# of memory". Returns its log.
proc bench::Resolve {deck state} {
    set channel [open $state]
    set nodes [nodesets [read $channel]]
    close $channel
    set root [file rootname $deck]_newton
    set channel [open $root.nodeset w]
    puts $channel [join $nodes \n]
    close $channel

    set copy [Copy $deck $root [list apply {{nodes line} {
        if {[regexp {^\.include\s+\S*/nodeset(_[0-9]+)?\.spice\s*$} $line] || $line eq ".options klu"} {
            return {}
        }
        if {$line eq ".control"} {
            return [list ".options gminsteps=0 srcsteps=0 itl1=2000" ".include $nodes" $line]
        }
        return [list $line]
    }} $root.nodeset]]
    set channel [open $copy]
    set placed [regexp -line {^\.include \S+_newton\.nodeset$} [read $channel]]
    close $channel
    if {!$placed} {
        error "bench: no control section in $deck"
    }
    set log [Run $copy]
    if {[regexp {(?i)transient op started|starting source stepping|gmin stepping} $log line]} {
        error "bench: Newton did not converge from the transient operating point of $deck ($root.log)"
    }
    return $log
}

# The lines of the log between the state_begin and state_end lines of tag, each part as a
# pair of line indices
proc bench::state_parts {lines tag} {
    set parts {}
    set first ""
    set index 0
    foreach line $lines {
        if {[regexp {^\s*state_begin = (\S+)\s*$} $line -> name] && $name eq $tag} {
            set first $index
        } elseif {[regexp {^\s*state_end = (\S+)\s*$} $line -> name] && $name eq $tag && $first ne ""} {
            lappend parts [list $first $index]
            set first ""
        }
        incr index
    }
    return $parts
}

# The log of a deck of several DC states with every part of tag replaced by the same part of
# the log that solved it again. Its plot names are marked so that they stay distinct.
proc bench::Splice {text tag rerun} {
    set source [split $rerun \n]
    set parts [state_parts $source $tag]
    if {[llength $parts] != 1} {
        error "bench: the deck that solved state $tag again marked it [llength $parts] times"
    }
    set part [lrange $source {*}[lindex $parts 0]]
    set lines [split $text \n]
    set olds [state_parts $lines $tag]
    if {$olds eq {}} {
        error "bench: no part of state $tag in the log"
    }
    set result {}
    set next 0
    set count 0
    foreach old $olds {
        lassign $old first last
        lappend result {*}[lrange $lines $next [expr {$first - 1}]]
        foreach line $part {
            lappend result [regsub {^(\s*(?:analysis|level)_plot = )(\S+)} $line "\\1newton_${tag}_${count}_\\2"]
        }
        set next [expr {$last + 1}]
        incr count
    }
    lappend result {*}[lrange $lines $next end]
    return [join $result \n]
}

# The text of the leaf cells and the levels above them, for a bench that edits it
proc bench::netlist {} {
    variable root
    set text ""
    foreach file [list [setting NETLIST] $root/spice/situtune.spice] {
        set channel [open $file]
        append text [read $channel] \n
        if {$file eq [setting NETLIST]} {
            append text [core] \n
        }
        close $channel
    }
    return $text
}

# The core as simulated: spice/core.spice with the wire loads that tcl/core_wires.tcl
# extracted from the drawn core placed in its subcircuit
proc bench::core {} {
    variable root
    set channel [open [file join $root spice core.spice]]
    set text [read $channel]
    close $channel
    set channel [open [file join $root spice core_wires.spice]]
    set wires [read $channel]
    close $channel
    set loads [lsearch -all -inline -regexp [split $wires \n] {^cw\S+\s}]
    if {[llength $loads] == 0} {
        error "bench: spice/core_wires.spice holds no wire loads"
    }
    set count [regsub {\n\.ends core} $text "\n* WIRE LOADS\n[join $loads \n]\n.ends core" text]
    if {$count != 1} {
        error "bench: spice/core.spice has $count ends of the core"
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

# Runs deck and returns its log, with every DC or AC analysis that fell back to a transient
# operating point solved again. A deck of several DC states marks each with state_begin and
# state_end, and passes single, a command that writes a deck of one of them given its tag
# and returns its path.
proc bench::ngspice {deck {single ""}} {
    variable fallbacks
    variable resolved
    file delete {*}[glob -nocomplain [file rootname $deck]_state_*]
    set text [Run $deck]
    set analyses [analyses $text]
    set fallen [lmap analysis $analyses {
        expr {[dict get $analysis fell] ? $analysis : [continue]}
    }]
    if {$fallen ne {}} {
        incr fallbacks
        puts stderr "bench: [file rootname $deck].log fell back to a transient operating point in [join [lmap analysis $fallen {dict get $analysis plot}] {, }]"
    }

    # The first analysis that fell back in each DC state
    set tags {}
    set whole ""
    foreach analysis $fallen {
        if {[dict get $analysis kind] eq "tran"} {
            continue
        }
        if {[dict get $analysis state] eq ""} {
            error "bench: [dict get $analysis plot] in $deck fell back to a transient operating point and has no state number"
        }
        set tag [dict get $analysis tag]
        if {$tag eq ""} {
            if {$whole eq ""} {
                set whole [dict get $analysis state]
            }
        } elseif {![dict exists $tags $tag]} {
            dict set tags $tag 1
        }
    }
    if {$whole ne "" && $tags ne {}} {
        error "bench: $deck fell back both inside and outside its marked states"
    }
    if {$whole ne ""} {
        set text [Resolve $deck [State $deck $whole]]
        set analyses [analyses $text]
        incr resolved
        puts stderr "bench: [file rootname $deck]_newton.log converged by Newton from the transient operating point"
    }
    # A deck of one state solves it as its first analysis.
    foreach tag [dict keys $tags] {
        if {$single eq ""} {
            error "bench: $deck fell back in state $tag and names no deck of one state"
        }
        set alone [{*}$single $tag]
        set rerun [Resolve $alone [State $alone 1]]
        foreach analysis [analyses $rerun] {
            dict set analysis plot newton_${tag}_0_[dict get $analysis plot]
            lappend analyses $analysis
        }
        set text [Splice $text $tag $rerun]
        incr resolved
        puts stderr "bench: state $tag of $deck converged by Newton from the transient operating point"
    }

    # A transient that fell back must have had its levels read at its first point.
    set read [lmap {line plot} [regexp -all -inline -line {^\s*level_plot = (\S+)\s*$} $text] {set plot}]
    foreach analysis $analyses {
        if {[dict get $analysis fell] && [dict get $analysis kind] eq "tran"
                && [lsearch -exact $read [dict get $analysis plot]] < 0} {
            error "bench: the transient [dict get $analysis plot] in [file rootname $deck].log started from a transient operating point and its levels were not read at its first point"
        }
    }

    set plots [lmap {line plot} [regexp -all -inline -line {^\s*analysis_plot = (\S+)\s*$} $text] {set plot}]
    if {[llength [lsort -unique $plots]] != [llength $plots]} {
        error "bench: an analysis in $deck left the plot of the one before it ([join $plots {, }])"
    }
    if {[regexp -line {^\s*level_vcm\s*=} $text]} {
        check_levels $text $deck
    }
    return $text
}

# One ngspice run. stdout is line-buffered so that stderr's notes stay in order with it.
proc bench::Run {deck} {
    variable cputime
    set log [file rootname $deck].log
    set start [children_seconds]
    set status [catch {exec stdbuf -oL -eL ngspice -b $deck >& $log} message]
    set text ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    set cputime [expr {$cputime + [children_seconds] - $start}]
    if {$status && [string trim $text] eq ""} {
        error "bench: ngspice exited with an error ($message) and wrote nothing to $log"
    }
    scan_log $text $log
    if {$status} {
        error "bench: ngspice exited with an error ($message), see $log"
    }
    return $text
}

# ngspice's words for a failed run, each matched within one line. Across lines,
# measure.*failed would join the word measure to a later "gmin stepping failed", which a run
# that fell back to a transient operating point prints on its way to a good result.
proc bench::scan_log {text log} {
    if {[string trim $text] eq ""} {
        error "bench: $log is empty"
    }
    foreach pattern {
        {^\s*error\M}
        {timestep too small}
        {singular matrix}
        {simulation\(s\) aborted}
        {could not find}
        {no such vector}
        {measure.*failed}
        {\mfailed!}
    } {
        if {[regexp -line -nocase -indices $pattern $text match]} {
            set end [lindex $match 1]
            set first [expr {[string last \n $text $end] + 1}]
            set last [string first \n $text $end]
            set line [string range $text $first [expr {$last < 0 ? "end" : $last - 1}]]
            error "bench: ngspice reported '[string trim $line]' in $log"
        }
    }
}

# A value that the deck printed as 'name = number', in any case, since ngspice lowercases
# vector names. A measurement that is missing fails, and so does a word that is not a whole
# number (nan, or 1.2.3, of which a looser match would take 1.2).
proc bench::value {text name} {
    set pattern [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    if {![regexp -line -nocase "^\\s*$pattern\\s*=\[ \t\]*(\\S+)" $text -> value]} {
        error "bench: no value of $name in the ngspice output"
    }
    return [Number $value $name "the ngspice output"]
}

proc bench::Number {word name log} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $word]} {
        error "bench: $name in $log is not a number ($word)"
    }
    return $word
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
    variable resolved
    puts stderr "$name: $fallbacks decks fell back to a transient operating point, $resolved states solved again by Newton"
}
