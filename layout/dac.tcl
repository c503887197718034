source layout/draw.tcl
cellname rename (UNNAMED) dac
load dac

# ARRAY PLAN
# Rows from the bottom, slots 1 to 16 from the left, with the end dummies in slots 0 and
# 17. A digit is a unit of that bit, d a unit of the diode group, o an offset unit, h the
# half cell over two slots (the second marked -) and x a dummy. Rows 7 to 11 repeat rows
# 4 to 0, and every row but the middle of rows 5 and 6 is its own mirror, so bits 2 to 6,
# the diode group and twelve offset units are centred in both axes. Bit 1 and the other
# two offset units sit point-symmetric about the centre, and bit 0 and the half cell next
# to it. make dac-centroid reads the centroids back from the drawn layout.
set plan {
    {6 5 d 6 o 4 6 d d 6 4 o 6 d 5 6}
    {d 6 5 3 6 5 d 6 6 d 5 6 3 5 6 d}
    {6 d 4 6 o 5 6 d d 6 5 o 6 4 d 6}
    {5 6 d 4 6 3 5 6 6 5 3 6 4 d 6 5}
    {d 6 o 5 4 2 6 d d 6 2 4 5 o 6 d}
    {6 d 5 6 x o 1 0 x x x x 6 5 d 6}
    {6 d 5 6 x x x h - 1 o x 6 5 d 6}
    {d 6 o 5 4 2 6 d d 6 2 4 5 o 6 d}
    {5 6 d 4 6 3 5 6 6 5 3 6 4 d 6 5}
    {6 d 4 6 o 5 6 d d 6 5 o 6 4 d 6}
    {d 6 5 3 6 5 d 6 6 d 5 6 3 5 6 d}
    {6 5 d 6 o 4 6 d d 6 4 o 6 d 5 6}
}
array set drain {d nu o c0 0 c1 1 c2 2 c3 3 c4 4 c5 5 c6 6 c7 h ch}

# Drain tracks in the channel under each row, listed from the bottom. nu comes first,
# because the gates of the row below rise to it.
set channels {
    {nu c0 c5 c6 c7}
    {nu c4 c6 c7}
    {nu c0 c5 c6 c7}
    {nu c4 c5 c6 c7}
    {nu c0 c3 c5 c6 c7}
    {nu c0 c1 c2 c6 c7}
    {nu c0 c2 ch c6 c7}
    {nu c0 c3 c5 c6 c7}
    {nu c4 c5 c6 c7}
    {nu c0 c5 c6 c7}
    {nu c4 c6 c7}
    {nu c0 c5 c6 c7}
    {nu}
}

# GRID
# Slot pitch 5.2 um, 1 um more at each inner tap column (slots 4|5, 8|9 and 12|13), which
# keeps every unit within the 15 um latch-up reach of a tap.
set row_pitch 6.4
proc slot_x {slot} {
    set x [expr {$slot * 5.2}]
    foreach boundary {5 9 13} {
        if {$slot >= $boundary} {set x [expr {$x + 1.0}]}
    }
    return $x
}
proc row_y {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}
set centre_x [expr {([slot_x 8] + [slot_x 9]) / 2.0}]

# TRACKS AND RISERS
# A track is a metal2 line in a channel, and every track runs left to its net's metal3
# riser beside the array.
set risers [dict create]
set riser_order {vss nu c7 c6 c5 c4 c3 c2 c1 c0 ch ds ri ntune vdd}
set k 0
foreach net $riser_order {
    dict set risers $net [expr {-4.5 - 0.9 * $k}]
    incr k
}
set tracks [dict create]
set reach [dict create]

proc channel {name base nets} {
    global tracks
    set y $base
    foreach net $nets {
        dict set tracks $name/$net [list $y {}]
        set y [expr {$y + 0.6}]
    }
}

proc use {name net x} {
    global tracks
    if {![dict exists $tracks $name/$net]} {
        error "no track $net in channel $name"
    }
    lassign [dict get $tracks $name/$net] y xs
    dict set tracks $name/$net [list $y [concat $xs $x]]
    return $y
}

# Metal1 from a terminal at (x, from) to the net's track, with its via
proc drop {name net x from} {
    set y [use $name $net $x]
    wire metal1 $x $from $x $y 0.26
    via1 $x $y
}

proc draw_tracks {} {
    global tracks risers reach
    dict for {key value} $tracks {
        lassign $value y xs
        if {![llength $xs]} continue
        set net [lindex [split $key /] 1]
        set xr [dict get $risers $net]
        lappend xs $xr
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
        via2 $xr $y
        dict lappend reach $net $y
    }
}

proc draw_risers {} {
    global risers reach
    dict for {net ys} $reach {
        set xr [dict get $risers $net]
        set ys [lsort -real $ys]
        rect metal3 [expr {$xr - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$xr + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
}

# DEVICES
# With its gate contact on top only, the generator's cell is centred 0.155 um above the
# nfet gate's centre (0.18 um on a pfet), and the contact is 0.275 (0.32) um past the
# diffusion edge.
proc gate_offset {type} {
    return [expr {$type eq "pfet" ? 0.18 : 0.155}]
}
proc contact_offset {type} {
    return [expr {$type eq "pfet" ? 0.32 : 0.275}]
}

set defs [dict create]
proc device_def {type w l} {
    global defs
    if {![dict exists $defs $type/$w/$l]} {
        dict set defs $type/$w/$l [generate sky130_fd_pr__${type}_01v8 w $w l $l nf 1 \
            topc 1 botc 0 guard 0]
    }
    return [dict get $defs $type/$w/$l]
}

proc track_y {name net} {
    global tracks
    return [lindex [dict get $tracks $name/$net] 0]
}

# One single-finger device with its gate centre at (x, y) and its strips {left right}.
# A vss strip ties to the body track when body names one, and every other strip drops
# to its track in strip_channel. The gate rises to gate_channel, or is a port labelled
# on its contact (label:NAME), or on a dummy is shorted to both strips in metal1.
proc device {name type w l x y strips gate body strip_channel gate_channel} {
    put [device_def $type $w $l] $name $x [expr {$y + [gate_offset $type]}]
    set dx [expr {$l / 2.0 + 0.145}]
    set yc [expr {$y + $w / 2.0 + [contact_offset $type]}]
    foreach net $strips xs [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        if {$net eq "vss" && $body ne ""} {
            via1 $xs $y
            use $body vss $xs
        } else {
            drop $strip_channel $net $xs $y
        }
    }
    if {$gate eq "dummy"} {
        rect metal1 [expr {$x - $dx - 0.115}] [expr {$y - $w / 2.0 + 0.06}] \
            [expr {$x + $dx + 0.115}] [expr {$yc + 0.115}]
    } elseif {[string match label:* $gate]} {
        # The label's pad sits above the contact, clear of the strips of a short gate.
        wire metal1 $x [expr {$yc - 0.115}] $x [expr {$yc + 0.6}] 0.3
        port_label [string range $gate 6 end] metal1 $x [expr {$yc + 0.5}]
    } elseif {$gate ne ""} {
        set yg [use $gate_channel $gate $x]
        wire metal1 $x [expr {$yc - 0.115}] $x $yg 0.3
        via1 $x $yg
    }
    return $yc
}

# Substrate or well tap strip in local interconnect, horizontal or vertical
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
            patch $contact $x $y 0.17 0.17
        }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $diffusion [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
        rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.25} {set y [expr {$y + 0.5}]} {
            patch $contact $x $y 0.17 0.17
        }
    }
}

# UNIT ARRAY
set rows [llength $plan]
for {set row 0} {$row <= $rows} {incr row} {
    channel c$row [expr {[row_y $row] - $row_pitch + 1.8}] [lindex $channels $row]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    channel body$row $y {vss}
    set above c[expr {$row + 1}]
    set slot 0
    foreach symbol [concat x [lindex $plan $row] x] {
        set x [slot_x $slot]
        set name x${row}_$slot
        switch -- $symbol {
            x {device $name nfet 2 4 $x $y {vss vss} dummy body$row c$row $above}
            - {}
            h {
                set x [expr {($x + [slot_x [expr {$slot + 1}]]) / 2.0}]
                device $name nfet 2 8 $x $y {ch vss} nu body$row c$row $above
            }
            default {device $name nfet 2 4 $x $y [list $drain($symbol) vss] nu body$row c$row $above}
        }
        incr slot
    }
}

# Tap columns at both ends and at slots 4|5, 8|9 and 12|13. The centre column breaks
# around the half cell in row 6.
set bottom [expr {[row_y 0] - 1.6}]
set top [expr {[row_y [expr {$rows - 1}]] + 1.6}]
proc tap_column {x y1 y2 tied} {
    tap p $x $y1 $x $y2
    foreach row $tied {
        set y [row_y $row]
        mcon $x $y
        via1 $x $y
        use body$row vss $x
    }
}
set all_rows {0 1 2 3 4 5 6 7 8 9 10 11}
tap_column [expr {[slot_x 0] - 3.1}] $bottom $top $all_rows
tap_column [expr {[slot_x 17] + 3.1}] $bottom $top $all_rows
foreach boundary {5 13} {
    tap_column [expr {([slot_x [expr {$boundary - 1}]] + [slot_x $boundary]) / 2.0}] $bottom $top $all_rows
}
tap_column $centre_x $bottom [expr {[row_y 6] - 1.7}] {0 1 2 3 4 5}
tap_column $centre_x [expr {[row_y 6] + 2.0}] $top {7 8 9 10 11}

# SWITCHES, REFERENCE AND OUTPUT FOLD
# One row under the array, gates up to channel g and strips down to channel p. The
# nfets are on the left, the pfets on the right in one well.
channel g -7.2 {ds ri ntune vdd}
channel p -26.2 {vdd nu ntune ri vss ch c0 c1 c2 c3 c4 c5 c6 c7 ds}
set edge -9.0

set nfets {
    {xs6_0 8 0.15 {ds c7} label:b6}
    {xs6_1 8 0.15 {c7 ds} {}}
    {xs5 8 0.15 {ds c6} label:b5}
    {xso 8 0.15 {c0 ds} vdd}
    {xs4 4 0.15 {ds c5} label:b4}
    {xs3 2 0.15 {c4 ds} label:b3}
    {xs2 1 0.15 {ds c3} label:b2}
    {xs1 0.5 0.15 {c2 ds} label:b1}
    {xs0 0.42 0.15 {ds c1} label:b0}
    {xsh 0.42 0.15 {ch ds} label:half}
    {xin 4 1 {ri vss} label:nbias}
    {xnt 4 1 {ntune vss} ntune}
}
set x 1.0
set contacts [dict create]
foreach item $nfets {
    lassign $item name w l strips gate
    set x [expr {$x + ($l + 0.58) / 2.0}]
    set yc [device $name nfet $w $l $x [expr {$edge - $w / 2.0}] $strips $gate "" p g]
    dict set contacts $name $x
    set x [expr {$x + ($l + 0.58) / 2.0 + 1.0}]
}
set nfet_end $x

# The two halves of bit 6's switch share one gate strap.
rect metal1 [dict get $contacts xs6_0] [expr {$yc - 0.115}] [dict get $contacts xs6_1] [expr {$yc + 0.115}]

# xpd and xpo interdigitated between dummies, each at xri's finger width
set pfets {
    {xp_d0 {vdd vdd} dummy}
    {xri {ri vdd} ri}
    {xro {vdd nu} ri}
    {xpd_0 {ds vdd} ds}
    {xpo_0 {vdd ntune} ds}
    {xpo_1 {ntune vdd} ds}
    {xpd_1 {vdd ds} ds}
    {xp_d1 {vdd vdd} dummy}
}
set pfet_start [expr {$nfet_end + 3.0}]
set x [expr {$pfet_start + 1.3}]
foreach item $pfets {
    lassign $item name strips gate
    device $name pfet 8 1 $x [expr {$edge - 4.0}] $strips $gate "" p g
    set x [expr {$x + 2.6}]
}
set pfet_end [expr {$x - 1.3}]
rect nwell [expr {$pfet_start - 0.5}] [expr {$edge - 8.4}] [expr {$pfet_end + 0.5}] [expr {$edge + 1.6}]

# Substrate tap over the nfets, tied at the vss riser; well tap over the pfets
set xr [dict get $risers vss]
tap p [expr {$xr - 0.3}] -8.0 [expr {$nfet_end - 0.5}] -8.0
mcon $xr -8.0
via1 $xr -8.0
via2 $xr -8.0
dict lappend reach vss -8.0
tap n [expr {$pfet_start - 0.1}] -8.0 [expr {$pfet_end + 0.1}] -8.0
mcon [expr {$pfet_end - 0.3}] -8.0
drop g vdd [expr {$pfet_end - 0.3}] -8.0

draw_tracks
draw_risers

# PORTS
foreach net {vdd vss ntune} {
    set ys [lsort -real [dict get $reach $net]]
    port_label $net metal3 [dict get $risers $net] [lindex $ys 0]
}

select top cell
gds write build/layout/dac.gds
quit -noprompt
