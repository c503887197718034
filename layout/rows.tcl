# TRACKS AND RISERS
# Each row has its gate contacts towards one channel and its source and drain fingers
# towards another. A channel holds metal2 tracks, and metal3 risers join the tracks of one
# net in different channels.
set pitch 0.6
set tracks [dict create]
set risers [dict create]
set ends [dict create]

# A channel starts at level and lists its nets from the bottom up.
proc channel {name nets} {
    global level pitch tracks
    set y [expr {$level + 0.3}]
    foreach net $nets {
        dict set tracks $name/$net [list $y {}]
        set y [expr {$y + $pitch}]
    }
    set level [expr {$y - $pitch + 0.3}]
}

proc track {name net} {
    global tracks
    if {![dict exists $tracks $name/$net]} {
        error "no track $net in channel $name"
    }
    return [lindex [dict get $tracks $name/$net] 0]
}

proc use {name net x} {
    global tracks
    set y [track $name $net]
    dict set tracks $name/$net [list $y [concat [lindex [dict get $tracks $name/$net] 1] $x]]
    return $y
}

proc drop {name net x from} {
    set y [use $name $net $x]
    wire metal1 $x $from $x $y 0.26
    via1 $x $y
}

proc riser {net x args} {
    global risers
    foreach name $args {
        dict lappend risers $net/$x [use $name $net $x]
    }
}

proc riser_at {net x y} {
    global risers
    dict lappend risers $net/$x $y
}

# Extends a riser onto metal3 that is already there, with no via.
proc riser_end {net x y} {
    global ends
    dict lappend ends $net/$x $y
}

proc draw_tracks {} {
    global tracks
    dict for {key value} $tracks {
        lassign $value y xs
        if {[llength $xs] == 1} {
            lappend xs [expr {[lindex $xs 0] - 1.5}]
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# Risers inside the rows are placed by hand, so any two that would touch stop the script.
proc check_risers {} {
    global risers ends
    set spans {}
    dict for {key ys} $risers {
        lassign [split $key /] net x
        if {[dict exists $ends $key]} {lappend ys {*}[dict get $ends $key]}
        lappend spans [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a net1 x1 low1 high1
            lassign $b net2 x2 low2 high2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.7 && $low1 < $high2 + 0.7 && $low2 < $high1 + 0.7} {
                error "risers $net1 and $net2 touch at x = $x1"
            }
        }
    }
}

proc draw_risers {} {
    global risers ends
    check_risers
    dict for {key ys} $risers {
        set x [lindex [split $key /] 1]
        set all $ys
        if {[dict exists $ends $key]} {
            lappend all {*}[dict get $ends $key]
        }
        set all [lsort -real $all]
        rect metal3 [expr {$x - 0.17}] [expr {[lindex $all 0] - 0.17}] \
            [expr {$x + 0.17}] [expr {[lindex $all end] + 0.17}]
        foreach y $ys {
            via2 $x $y
        }
    }
}

# DEVICES
# The generator is called once for each device size, and every finger group is a copy.
set units [dict create]

proc unit {type w l nf} {
    global units
    set key $type/$w/$l/$nf
    if {[dict exists $units $key]} {
        return [dict get $units $key]
    }
    set def [generate sky130_fd_pr__$type w $w l $l nf $nf guard 0 topc 0]

    # The generator centres the drawing, not the gate. Its top edge is the poly end
    # (and on a pfet the well around it), which gives the gate centre.
    getcell $def child 0 0 parent 0um 0um
    set top [expr {[lindex [box values] 3] / 200.0}]
    delete
    set over [expr {[string match pfet* $type] ? 0.31 : 0.13}]
    set centre [expr {$top - $w / 2.0 - $over}]
    dict set units $key [list $def $centre]
    return [dict get $units $key]
}

proc polycontact {type} {
    return [expr {[string match pfet* $type] ? 0.32 : 0.275}]
}

proc width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Place one device with its left diffusion edge at x and its gate-side diffusion edge at
# edge. up = 0 puts the gate contacts below the diffusion, up = 1 above it.
proc device {name type w l nf strips gate x edge up sd gch tap} {
    lassign [unit $type $w $l $nf] def centre
    set sign [expr {$up ? -1 : 1}]
    set xc [expr {$x + [width $l $nf] / 2.0}]
    set yc [expr {$edge + $sign * $w / 2.0}]
    if {$up} {
        getcell $def v child 0 0 parent [um $xc] [um [expr {$yc + $centre}]]
    } else {
        getcell $def child 0 0 parent [um $xc] [um [expr {$yc - $centre}]]
    }
    identify $name

    # Fingers run into the source and drain channel. A strip named "-" is the inner node
    # of a stacked pair and stays in the device.
    set step [expr {$l + 0.29}]
    set k 0
    foreach net $strips {
        set xs [expr {$xc + ($k - $nf / 2.0) * $step}]
        if {$net ne "-"} {
            drop $sd $net $xs $yc
        }
        incr k
    }

    # Gate contacts are joined by a strap, then drop into the gate channel or, on a
    # dummy, onto the tap strip.
    set yp [expr {$edge - $sign * [polycontact $type]}]
    set first [expr {$xc + (0.5 - $nf / 2.0) * $step - ($l - 0.04) / 2.0}]
    set last [expr {$xc + ($nf - 0.5 - $nf / 2.0) * $step + ($l - 0.04) / 2.0}]
    rect metal1 $first [expr {$yp - 0.115}] $last [expr {$yp + 0.115}]
    if {$gate eq "dummy"} {
        wire metal1 $xc $yp $xc $tap 0.26
        mcon $xc $tap
    } else {
        drop $gch $gate $xc $yp
    }
}

# A row is a list of devices {name type w l nf strips gate} and gaps in um, centred on
# x = 0. Returns the x extent of its diffusion.
proc row {items edge up sd gch tap} {
    set total 0.0
    foreach item $items {
        if {[llength $item] == 1} {
            set total [expr {$total + $item}]
        } else {
            lassign $item name type w l nf
            set total [expr {$total + [width $l $nf]}]
        }
    }
    set x [expr {-$total / 2.0}]
    foreach item $items {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
        } else {
            lassign $item name type w l nf strips gate
            device $name $type $w $l $nf $strips $gate $x $edge $up $sd $gch $tap
            set x [expr {$x + [width $l $nf]}]
        }
    }
    return [list [expr {-$total / 2.0}] [expr {$total / 2.0}]]
}

proc widest {items} {
    set w 0.0
    foreach item $items {
        if {[llength $item] > 1} {
            set w [expr {max($w, [lindex $item 2])}]
        }
    }
    return $w
}

# Distance from the gate-side diffusion edge to the channel, past the poly contacts and
# the tap strip.
proc gate_side {type} {
    return [expr {[polycontact $type] + 0.165 + 1.1}]
}

proc tap_centre {type edge up} {
    set sign [expr {$up ? -1 : 1}]
    return [expr {$edge - $sign * ([polycontact $type] + 0.165 + 0.55)}]
}

