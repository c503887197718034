set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

# LOOPS
# Each loop is opened inside one subcircuit, in one of two ways. ret: the listed instances
# get the node renamed to node_open, so they drive it from the other side. gate: every
# transistor whose gate is on the node gets node_open on its gate instead, which finds the
# same devices in an extracted leaf, whose instance names differ from the schematic's.
# The follower is opened on both halves at once. Its return ratio inside the filter is small
# at low frequency, because the integrators close an outer loop around it, so that outer
# loop is cut first by tying the follower's lp, bp and d inputs to vcm.
set loops {
    cm_hp      cm    core   ret  {xcmhp}  {ctrlhp}  {}
    cm_bp      cm    core   ret  {xcmbp}  {ctrlbp}  {}
    cm_lp      cm    core   ret  {xcmlp}  {ctrllp}  {}
    cm_replica cm    shadow gate {}       {prl}     {}
    follower   other fdccii gate {}       {xp xn}   {core xsum {lpp lpn bpp bpn dp dn}}
    servo      other shadow gate {}       {vg}      {}
    d_bias     other shadow gate {}       {pl}      {}
    vcm_buffer other bias   gate {}       {go}      {}
    vcm_flipped other bias  gate {}       {fx}      {}
}
set paths {core xdut.xcore fdccii xdut.xcore.xsum shadow xdut.xcore.xshadow bias xdut.xbias}

# In one subcircuit, give every transistor whose gate is one of the nodes the open node on
# its gate instead. A subcircuit in which no gate is found fails.
proc rename_gates {text subckt mapping} {
    set out {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]
                && [regexp {^sky130_fd_pr__[np]fet} [lindex $words 5]]
                && [dict exists $mapping [lindex $words 2]]} {
            set line [join [lreplace $words 2 2 [dict get $mapping [lindex $words 2]]] " "]
            incr found
        }
        lappend out $line
    }
    if {$found == 0} {
        error "loops: no gate on [dict keys $mapping] in $subckt"
    }
    return [join $out \n]
}

# In the named instance lines of one subcircuit, replace each word that mapping names.
proc rename {text subckt instances mapping} {
    set out {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [lsearch -exact $instances $first] >= 0} {
            set line [join [lmap word $words {
                expr {[dict exists $mapping $word] ? [dict get $mapping $word] : $word}
            }] " "]
            incr found
        }
        lappend out $line
    }
    if {$found != [llength $instances]} {
        error "loops: found $found of the instances $instances in $subckt"
    }
    return [join $out \n]
}

# Open the loop at each node and add the injection sources before the subcircuit's .ends:
# a voltage source from the driven side to the driving side and a current source into the
# driven side, both at zero, so the circuit is the closed one until a run sets one of them.
proc open_loop {text subckt side instances nodes} {
    set mapping {}
    foreach node $nodes {
        dict set mapping $node ${node}_open
    }
    if {$side eq "gate"} {
        set text [rename_gates $text $subckt $mapping]
    } else {
        set text [rename $text $subckt $instances $mapping]
    }
    set sources {}
    foreach node $nodes {
        if {$side eq "ret"} {
            set driven $node
            set driving ${node}_open
        } else {
            set driven ${node}_open
            set driving $node
        }
        lappend sources "vloop$node $driven $driving dc 0 ac 0" "iloop$node 0 $driven dc 0 ac 0"
    }
    set pattern "(\\.subckt $subckt .*?\n)(\\.ends)"
    if {![regsub $pattern $text "\\1[join $sources \n]\n\\2" text]} {
        error "loops: no subcircuit $subckt"
    }
    return $text
}

# Control lines of the double injection of one loop at the code in trial: the voltage run
# gives Tv, the current run Ti, each written to its own file.
proc injection_control {name subckt side nodes} {
    global paths
    set path [dict get $paths $subckt]
    set dir [bench::dir]
    set shares [expr {[llength $nodes] == 1 ? {1.0} : {0.5 -0.5}}]

    # Only the renamed side is sure to be an inner node (the other can be a port, named
    # after the level above). The other side differs from it by the injected voltage.
    set open {}
    foreach node $nodes share $shares {
        set inner "v($path.${node}_open)"
        if {$side eq "ret"} {
            lappend open [list "($inner+$share)" $inner]
        } else {
            lappend open [list $inner "($inner-$share)"]
        }
    }
    lassign $nodes first second
    if {[llength $nodes] == 1} {
        lassign [lindex $open 0] forward back
        set current "i(v.$path.vloop$first)"
    } else {
        set forward "([lindex $open 0 0]-[lindex $open 1 0])"
        set back "([lindex $open 0 1]-[lindex $open 1 1])"
        set current "(i(v.$path.vloop$first)-i(v.$path.vloop$second))"
    }

    set text ""
    foreach run {voltage current} source {v i} vector {tv ti} {
        foreach node $nodes share $shares {
            append text "alter @$source.$path.${source}loop$node\[acmag\] = $share\n"
        }
        append text "ac dec 20 1k 5g\n"
        if {$run eq "voltage"} {
            append text "let tv = -$back/$forward\n"
        } else {
            append text "let ti = $current/(1-$current)\n"
        }
        append text "wrdata [file join $dir ${name}_${source}]_\$&trial $vector\n"
        foreach node $nodes {
            append text "alter @$source.$path.${source}loop$node\[acmag\] = 0\n"
        }
    }
    return $text
}

# Loop gain T by double injection, from the two files of one loop at one code
proc loop_gain {name code} {
    set dir [bench::dir]
    lassign [measure::read_ac [file join $dir ${name}_v_$code]] freq tv
    lassign [measure::read_ac [file join $dir ${name}_i_$code]] freq_i ti
    if {$freq ne $freq_i} {
        error "loops: the two runs of $name have different sweeps"
    }
    return [measure::unity_gain $freq [measure::double_injection [lindex $tv 0] [lindex $ti 0]]]
}

# One deck for the loops that share a netlist, every code in it. The follower's deck has
# its outer loop cut, so it runs apart from the rest.
proc run_loops {deck names codes} {
    global loops
    set netlist [bench::netlist]
    set control ""
    foreach {name kind subckt side instances nodes outer} $loops {
        if {[lsearch -exact $names $name] < 0} {
            continue
        }
        if {$outer ne ""} {
            lassign $outer outer_subckt outer_instance outer_nodes
            set netlist [rename $netlist $outer_subckt [list $outer_instance] \
                [concat {*}[lmap node $outer_nodes {list $node vcm}]]]
        }
        set netlist [open_loop $netlist $subckt $side $instances $nodes]
        append control [injection_control $name $subckt $side $nodes]
    }
    set text ""
    foreach code $codes {
        append text "let trial = $code\n[common::alter_code][bench::level_probe]$control"
    }
    set body "[bench::precise][bench::fixture quiet][bench::code_sources 0][bench::top]"
    append body ".ac dec 20 1k 5g\n"
    bench::ngspice [bench::deck $deck "situtune loop gains, [join $names {, }]" \
        $body $text 0 $netlist 3]
}

# Each code gets its own warm start, so that every DC solution of its decks starts from
# all the nodes at that code.
bench::warm_start
set trimmed [common::trim]
set codes [lsort -integer -unique [list 0 127 $trimmed]]
set inner {}
set outer {}
foreach {name kind subckt side instances nodes cut} $loops {
    lappend [expr {$cut eq "" ? "inner" : "outer"}] $name
}
foreach code $codes {
    set bench::warm [bench::warm_start $code]
    run_loops loops_$code $inner [list $code]
    run_loops follower_$code $outer [list $code]
}

set items {}
foreach code $codes {
    foreach {name kind subckt side instances nodes cut} $loops {
        lassign [loop_gain $name $code] unity margin
        bench::figure ${name}_${code}_pm_deg $margin
        bench::figure ${name}_${code}_unity_mhz [expr {$unity / 1e6}]
        lappend items [list $kind ${name}_$code $margin]
    }
}
set margins [measure::group {cm other} $items]

bench::figure code $trimmed %d
bench::figure cm_pm_deg [lindex [measure::worst min [dict get $margins cm]] 0]
bench::figure pm_deg [lindex [measure::worst min [dict get $margins other]] 0]
bench::cpu loops
