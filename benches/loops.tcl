# Loop gain of every common-mode loop, the summing follower and the gain servo, at codes 0
# and 127 and at the code of an AC trim search

set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here common.tcl]

# LOOPS
# Each loop is opened inside one subcircuit: the listed instances get the node renamed to
# node_open, on the side named (ret: they drive the node, fwd: they are driven by it). The
# follower is opened on both halves at once.
set loops {
    cm_hp    cm    core   ret {xcmhp}               {ctrlhp}
    cm_bp    cm    core   ret {xcmbp}               {ctrlbp}
    cm_lp    cm    core   ret {xcmlp}               {ctrllp}
    follower other fdccii fwd {xmfp xmfn}           {xp xn}
    servo    other shadow ret {xeo xes xcc cwvg}    {vg}
}
set paths {core xdut.xcore fdccii xdut.xcore.xsum shadow xdut.xcore.xshadow}

# Rename node in the named instance lines of one subcircuit, and add the injection
# sources before its .ends. Each node gets a voltage source from the driven side to the
# driving side and a current source into the driven side.
proc open_loop {text subckt side instances nodes run} {
    set out {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set count [llength $nodes]
            set share [expr {$count == 1 ? 1.0 : 0.5}]
            set sign 1
            foreach node $nodes {
                if {$side eq "ret"} {
                    set driven $node
                    set driving ${node}_open
                } else {
                    set driven ${node}_open
                    set driving $node
                }
                set vac [expr {$run eq "voltage" ? $sign * $share : 0}]
                set iac [expr {$run eq "current" ? $sign * $share : 0}]
                lappend out "vloop$node $driven $driving dc 0 ac $vac"
                lappend out "iloop$node 0 $driven dc 0 ac $iac"
                set sign -1
            }
            set inside 0
        } elseif {$inside && [lsearch -exact $instances $first] >= 0} {
            set renamed {}
            foreach word $words {
                if {[lsearch -exact $nodes $word] >= 0} {
                    set word ${word}_open
                }
                lappend renamed $word
            }
            set line [join $renamed " "]
            incr found
        }
        lappend out $line
    }
    if {$found != [llength $instances]} {
        error "loops: found $found of the instances $instances in $subckt"
    }
    return [join $out \n]
}

# Loop gain T by double injection: Tv from the voltage run, Ti from the current run.
proc loop_gain {name code subckt side instances nodes} {
    global paths
    set path [dict get $paths $subckt]
    set dir [bench::dir]
    set netlist [bench::netlist]
    set body "[bench::fixture][bench::code_sources $code][bench::top]"
    append body ".ac dec 40 1k 5g\n"
    lassign $nodes first second

    if {$side eq "ret"} {
        set driven [lmap node $nodes {string cat $node}]
        set driving [lmap node $nodes {string cat $node _open}]
    } else {
        set driven [lmap node $nodes {string cat $node _open}]
        set driving $nodes
    }
    if {[llength $nodes] == 1} {
        set forward "v($path.[lindex $driven 0])"
        set back "v($path.[lindex $driving 0])"
        set current "i(v.$path.vloop$first)"
    } else {
        set forward "(v($path.[lindex $driven 0])-v($path.[lindex $driven 1]))"
        set back "(v($path.[lindex $driving 0])-v($path.[lindex $driving 1]))"
        set current "(i(v.$path.vloop$first)-i(v.$path.vloop$second))"
    }

    set voltage [file join $dir ${name}_${code}_v.ac]
    set control "run\nlet tv = -$back/$forward\nwrdata $voltage tv\n"
    bench::ngspice [bench::deck ${name}_${code}_v "situtune loop $name, voltage injection" \
        $body $control 0 [open_loop $netlist $subckt $side $instances $nodes voltage]]

    set injected [file join $dir ${name}_${code}_i.ac]
    set control "run\nlet ti = $current/(1-$current)\nwrdata $injected ti\n"
    bench::ngspice [bench::deck ${name}_${code}_i "situtune loop $name, current injection" \
        $body $control 0 [open_loop $netlist $subckt $side $instances $nodes current]]

    lassign [measure::read_ac $voltage] freq tv
    lassign [measure::read_ac $injected] freq_i ti
    if {$freq ne $freq_i} {
        error "loops: the two runs of $name have different sweeps"
    }
    return [measure::unity_gain $freq [measure::double_injection [lindex $tv 0] [lindex $ti 0]]]
}

set trimmed [common::trim]
set worst_cm 180.0
set worst_other 180.0
foreach code [list 0 127 $trimmed] {
    foreach {name kind subckt side instances nodes} $loops {
        lassign [loop_gain $name $code $subckt $side $instances $nodes] unity margin
        bench::figure ${name}_${code}_pm_deg $margin
        bench::figure ${name}_${code}_unity_mhz [expr {$unity / 1e6}]
        if {$kind eq "cm"} {
            set worst_cm [expr {min($worst_cm, $margin)}]
        } else {
            set worst_other [expr {min($worst_other, $margin)}]
        }
    }
}

bench::figure code $trimmed %d
bench::figure cm_pm_deg $worst_cm
bench::figure pm_deg $worst_other
bench::cpu loops
