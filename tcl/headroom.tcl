package require Tcl 8.6

namespace eval headroom {
    namespace export parse flatten structure classify read_values value margin worst_by

    # A device below this drain current is taken as off. Open DAC cells leak up to 10 nA
    # at ss_cold, and the least bias meant to flow (the half-unit cell) is 125 nA.
    variable off_current 20e-9

    # The shadow's triode resistors, which are never judged for saturation
    variable triode_patterns {*.xshadow.xrtp* *.xshadow.xrtn* *.xshadow.xrrp* *.xshadow.xrrn*}

    # A device whose drain-source voltage swings over this many volts in a window drives a
    # rail-to-rail node, as the limiter's comparator output does, and is a switching device.
    # 1.2 V is the swing of a 1.62 V node less two saturation voltages.
    variable switching_swing 1.2
}

# NETLIST

# Subcircuits of a SPICE text as a dict: name -> {ports instances}, each instance a
# list {name nodes cell}. Names are lowered, as ngspice lowers them.
proc headroom::parse {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "netlist: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set subckts [dict create]
    set current ""
    foreach line $lines {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "netlist: .subckt [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {$word eq "params:" || [string match *=* $word]} {
                    break
                }
                lappend ports $word
            }
            set body($current) {}
            set portlist($current) $ports
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "netlist: .ends without .subckt"
            }
            dict set subckts $current [dict create ports $portlist($current) instances $body($current)]
            set current ""
        } elseif {$current ne "" && [string index $keyword 0] eq "x"} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {$word eq "params:" || [string match *=* $word]} {
                    break
                }
                lappend nodes $word
            }
            if {[llength $nodes] < 2} {
                error "netlist: instance $keyword in $current has no cell"
            }
            lappend body($current) [list $keyword [lrange $nodes 0 end-1] [lindex $nodes end]]
        }
    }
    if {$current ne ""} {
        error "netlist: .subckt $current has no .ends"
    }
    return $subckts
}

# Every MOSFET under an instance {name nodes cell}, whose nodes are top-level nets, as
# dicts with the keys name (the ngspice device), path, type, block (the cell that holds
# it), d, g, s, b (nets below the top level carry their instance path). Kit-cell outputs are collected in the variable named
# by logicVar, because the gates that they drive are switches.
proc headroom::flatten {subckts instance {logicVar ""}} {
    if {$logicVar ne ""} {
        upvar 1 $logicVar logic
    }
    if {![info exists logic]} {
        set logic {}
    }
    lassign $instance name nodes cell
    set devices {}
    if {[string match sky130_fd_sc_* $cell]} {
        lappend logic [lindex $nodes end]
        if {![dict exists $subckts $cell]} {
            return {}
        }
    }
    if {![dict exists $subckts $cell]} {
        error "netlist: no subcircuit $cell for $name"
    }
    set ports [dict get $subckts $cell ports]
    if {[llength $ports] != [llength $nodes]} {
        error "netlist: $name connects [llength $nodes] nodes to the [llength $ports] ports of $cell"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    foreach child [dict get $subckts $cell instances] {
        lassign $child childName childNodes childCell
        set path "$name.$childName"
        if {[regexp {^sky130_fd_pr__[np]fet} $childCell]} {
            if {[llength $childNodes] != 4} {
                error "netlist: MOSFET $path has [llength $childNodes] nodes"
            }
            set terminals [lmap node $childNodes {Net $map $name $node}]
            lassign $terminals d g s b
            lappend devices [dict create name "m.$path.m$childCell" path $path type $childCell \
                block $cell d $d g $g s $s b $b]
        } elseif {[string match sky130_fd_pr__* $childCell]} {
            continue
        } else {
            set inner [lmap node $childNodes {Net $map $name $node}]
            lappend devices {*}[flatten $subckts [list $path $inner $childCell] logic]
        }
    }
    return $devices
}

# A port maps to the parent's net, ground stays global, any other net is local.
proc headroom::Net {map prefix node} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node eq "0"} {
        return $node
    }
    return "$prefix.$node"
}

# CLASSES

# The class of a device from its connections: logic (inside a kit cell), capacitor
# (drain on source), switch (gate on a rail or a kit-cell output), triode (the
# shadow's resistors) or active.
proc headroom::structure {device rails logic} {
    variable triode_patterns
    if {[string match sky130_fd_sc_* [dict get $device block]]} {
        return logic
    }
    if {[dict get $device d] eq [dict get $device s]} {
        return capacitor
    }
    foreach pattern $triode_patterns {
        if {[string match $pattern [dict get $device path]]} {
            return triode
        }
    }
    set gate [dict get $device g]
    if {$gate in $rails || $gate in $logic} {
        return switch
    }
    return active
}

# An active device is judged unless its largest drain current stays below off_current or
# its drain-source voltage swings rail to rail (switching).
proc headroom::classify {structure current {swing 0.0}} {
    variable off_current
    variable switching_swing
    if {$structure ne "active"} {
        return $structure
    }
    foreach value [list $current $swing] {
        if {![string is double -strict $value] || $value != $value} {
            error "headroom: drain current or swing is not a number ($value)"
        }
    }
    if {abs($current) < $off_current} {
        return off
    }
    if {$swing > $switching_swing} {
        return switching
    }
    return saturation
}

# NGSPICE OUTPUT

# Values printed by ngspice as 'name = number', one a line, into a dict.
proc headroom::read_values {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\\S+)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc headroom::value {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "headroom: no value of $name in the ngspice output"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || $value != $value} {
        error "headroom: $name is not a number ($value)"
    }
    return $value
}

# MARGINS

# Margin |vds| - |vdsat| in volts, the same for either polarity.
proc headroom::margin {vds vdsat} {
    foreach value [list $vds $vdsat] {
        if {![string is double -strict $value] || $value != $value} {
            error "headroom: margin of a value that is not a number ($value)"
        }
    }
    return [expr {abs($vds) - abs($vdsat)}]
}

# The least margin in each group, from rows {group device margin}. Returns a dict
# group -> {margin device}, with the group "all" over every row.
proc headroom::worst_by {rows} {
    if {[llength $rows] == 0} {
        error "headroom: no device to judge"
    }
    set worst [dict create]
    foreach row $rows {
        if {[llength $row] != 3} {
            error "headroom: not a {group device margin} row: $row"
        }
        lassign $row group device margin
        if {![string is double -strict $margin] || $margin != $margin} {
            error "headroom: $device has no margin ($margin)"
        }
        foreach key [list $group all] {
            if {![dict exists $worst $key] || $margin < [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $margin $device]
            }
        }
    }
    return $worst
}

package provide headroom 1.0
