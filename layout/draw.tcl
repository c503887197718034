# GRID
# Coordinates are in um. Magic's internal grid is 5 nm, so every edge is rounded to it.
snap internal

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc um {value} {
    return [format %.3fum $value]
}

# SHAPES

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# A straight track of the given width between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# CONTACTS AND VIAS
# Magic draws a contact as its enclosing area and cuts it on output.

proc mcon {x y} {
    patch metal1 $x $y 0.23 0.29
    patch mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    patch metal1 $x $y 0.26 0.32
    patch metal2 $x $y 0.32 0.26
    patch via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    patch metal2 $x $y 0.37 0.28
    patch metal3 $x $y 0.34 0.34
    patch via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    patch metal3 $x $y 0.32 0.38
    patch metal4 $x $y 0.34 0.34
    patch via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    patch via4 $x $y 1.18 1.18
}

# A metal2 strap between two metal1 points on one row
proc jumper {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
}

# From metal1 up to the given metal, 2 to 4
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
}

# ROWS OF UNITS
# For leaves whose rows join hand-placed metal2 tracks, with a dict of riser x by net in
# the global riser and the y reached on each riser gathered in the global reach.

# Horizontal metal2 track, carried on to the net's riser where it has one
proc bus_track {net y x1 x2} {
    global riser reach
    if {[dict exists $riser $net]} {
        set xr [dict get $riser $net]
        set x2 [expr {max($x2, $xr + 0.2)}]
        via2 $xr $y
        dict lappend reach $net $y
    }
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# One row of single-finger units at a fixed pitch, each unit {name drain gate source}.
# A unit with one net on all three terminals is a dummy and is shorted in metal1.
proc unit_row {def units x0 y pitch l w pad side body gates} {
    set dx [expr {$l / 2.0 + 0.145}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set x $x0
    foreach unit $units {
        lassign $unit name drain gate source
        put $def $name $x $y
        if {$drain eq $gate && $gate eq $source} {
            set extent [expr {$w / 2.0 + $pad + 0.115}]
            rect m1 [expr {$x - $dx - 0.115}] [expr {$y - $extent}] [expr {$x + $dx + 0.115}] [expr {$y + $extent}]
            via1 [expr {$x + $dx}] [dict get $body $source]
        } else {
            via1 [expr {$x - $dx}] [dict get $body $drain]
            via1 [expr {$x + $dx}] [dict get $body $source]
            set ypad [expr {$y + $sign * ($w / 2.0 + $pad)}]
            set ygate [dict get $gates $gate]
            rect m1 [expr {$x - 0.15}] [expr {min($ypad, $ygate)}] [expr {$x + 0.15}] [expr {max($ypad, $ygate)}]
            via1 $x $ygate
        }
        set x [expr {$x + $pitch}]
    }
    set x1 [expr {$x0 - $dx - 0.3}]
    set x2 [expr {$x - $pitch + $dx + 0.3}]
    dict for {net ytrack} $body {bus_track $net $ytrack $x1 $x2}
    dict for {net ytrack} $gates {bus_track $net $ytrack $x1 $x2}
}

# Substrate or well tap strip with a drop to its supply riser.
proc tap_track {kind net x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.145}] [expr {$x2 - 0.1}] [expr {$y + 0.145}]
    via1 [expr {$x2 - 0.4}] $y
    bus_track $net $y [expr {$x2 - 0.6}] $x2
}

# Substrate or well tap strip in local interconnect
proc tap_strip {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    set count [expr {int(($x2 - $x1 - 0.4) / 0.5)}]
    set start [expr {($x1 + $x2) / 2.0 - $count * 0.25}]
    for {set k 0} {$k <= $count} {incr k} {
        patch $contact [expr {$start + $k * 0.5}] $y 0.17 0.17
    }
}

# LABELS

proc port_label {name layer x y} {
    patch $layer $x $y 0.3 0.3
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] \
        [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $name c $layer
}

# DEVICES
# generate makes one cell from the kit's generator with its defaults edited, and put
# drops an instance of it centred at (x, y).

proc generate {generator args} {
    set p [sky130::${generator}_defaults]
    foreach {key value} $args {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$p
    select cell scratch
    set def [instance list celldef scratch]
    delete
    return $def
}

proc put {def name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}
