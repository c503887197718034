source layout/draw.tcl

# LEAVES
# Each leaf is read from its own GDS, and its port labels give the ends of the tracks.
set leaves {fdccii ota cmfb cmfb_hp capacitors shadow}
foreach leaf $leaves {
    gds read build/layout/$leaf.gds
}

set labels [dict create]
set bounds [dict create]
foreach leaf $leaves {
    load $leaf
    select top cell
    dict set bounds $leaf [lmap value [box values] {expr {$value / 200.0}}]
    expand
    select area
    set found [lindex [what -list] 1]
    select clear
    foreach entry $found {
        set name [lindex $entry 0]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set labels $leaf/$name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
}

load core -force
file mkdir build/layout

# CHANNEL
# Metal4 tracks between two rows of leaves, supplies at the bottom. Each differential pair
# runs side by side one track apart, and vss shields lie between the groups.
set tracks [dict create]
dict set tracks vss {1.0 2.0}
dict set tracks vdd {3.3 2.0}
set shields {}
set y 5.1
foreach net {kick cal calb - inp . inn - y1p . y1n - nbias pbias vcm - ntune - hpp . . hpn -
        bpp . . bpn - lpp . . lpn - dp . . dn - ctrlhp ctrlbp ctrllp} {
    if {$net eq "-"} {
        lappend shields $y
    } elseif {$net ne "."} {
        dict set tracks $net [list $y 0.3]
    }
    set y [expr {$y + 0.7}]
}
set channel_top $y
set top_row [expr {$channel_top + 4.0}]
set bottom_row -4.0

# Core ports start at the west edge.
set pairs {inp inn y1p y1n hpp hpn bpp bpn lpp lpn dp dn}
set ports {vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm nbias pbias ntune cal calb kick}
set reached [dict create]
foreach net $ports {dict lappend reached $net 0.0}
set stubs {}

proc track_y {net} {
    global tracks
    return [lindex [dict get $tracks $net] 0]
}

# Metal3 from (x, y) to the net's track
proc stub {net x y} {
    global reached stubs
    set yt [track_y $net]
    wire metal3 $x $y $x $yt 0.3
    via3 $x $yt
    dict lappend reached $net $x
    lappend stubs [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

# Places a leaf with its bounding box's west edge at x, above the channel as drawn or
# below it upside down, so that either row faces the channel with its south edge.
set origins [dict create]
proc put_leaf {leaf name x row} {
    global bounds origins top_row bottom_row
    lassign [dict get $bounds $leaf] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    if {$row eq "top"} {
        set oy [expr {$top_row - $y1}]
        getcell $leaf child 0 0 parent [um $ox] [um $oy]
        set sign 1
    } else {
        set oy [expr {$bottom_row + $y1}]
        getcell $leaf v child 0 0 parent [um $ox] [um $oy]
        set sign -1
    }
    identify $name
    dict set origins $name [list $leaf $ox $oy $sign]
    return [expr {$x + $x2 - $x1}]
}

# A leaf port in core coordinates
proc pin_at {name pin} {
    global origins labels
    lassign [dict get $origins $name] leaf ox oy sign
    lassign [dict get $labels $leaf/$pin] x y
    return [list [expr {$x + $ox}] [expr {$oy + $sign * $y}]]
}

# A port on a riser runs straight on to its track.
proc down {name pin net {dx 0.0}} {
    lassign [pin_at $name $pin] x y
    stub $net [expr {$x + $dx}] $y
}

# A port on a metal2 track leaves sideways to a column at x, then runs to its track.
proc side2 {name pin net x} {
    lassign [pin_at $name $pin] xp y
    wire metal2 $xp $y $x $y 0.3
    via2 $x $y
    stub $net $x $y
}

# A port on a metal2 track rises to metal3 where it is and runs to its track.
proc drop2 {name pin net {dx 0.0}} {
    lassign [pin_at $name $pin] x y
    set x [expr {$x + $dx}]
    via2 $x $y
    stub $net $x $y
}

# INPUT SWITCHES
# Transmission gates from inp and inn to the follower's y1 inputs in filter mode, and
# from vcm in calibration mode. Each row's nets rise to risers east of the rows.
set riser [dict create]
set reach [dict create]
set xs 2.0
set yn [expr {$top_row + 4.0}]
set yp [expr {$yn + 8.0}]
set gates [dict create calb [expr {$yn + 2.9}] cal [expr {$yn + 3.5}]]
set k 0
foreach net {vss vdd inp inn y1p y1n vcm cal calb} {
    dict set riser $net [expr {$xs + 11.5 + 0.7 * $k}]
    incr k
}

set nswitch [generate sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 guard 0]
set pswitch [generate sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 guard 0]

unit_row $nswitch {
    {xsn_dummy0 vss vss vss} {xsin y1p calb inp} {xscn y1p cal vcm}
    {xsdn y1n cal vcm} {xsjn y1n calb inn} {xsn_dummy1 vss vss vss}
} $xs $yn 1.8 0.15 4.0 0.275 top \
    [dict create vss [expr {$yn - 1.5}] inp [expr {$yn - 0.9}] y1p [expr {$yn - 0.3}] \
        vcm [expr {$yn + 0.3}] y1n [expr {$yn + 0.9}] inn [expr {$yn + 1.5}]] $gates

unit_row $pswitch {
    {xsp_dummy0 vdd vdd vdd} {xsip inp cal y1p} {xscp y1p calb vcm}
    {xsdp y1n calb vcm} {xsjp inn cal y1n} {xsp_dummy1 vdd vdd vdd}
} [expr {$xs + 0.9}] $yp 1.8 0.35 4.0 0.32 bottom \
    [dict create vdd [expr {$yp - 1.5}] inp [expr {$yp - 0.9}] y1p [expr {$yp - 0.3}] \
        vcm [expr {$yp + 0.3}] y1n [expr {$yp + 0.9}] inn [expr {$yp + 1.5}]] $gates

# The generator draws a gate contact at both ends. The unused ones get metal1 of legal
# area, drawn away from the diffusion.
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$xs + 1.8 * $k}]
    rect metal1 [expr {$x - 0.115}] [expr {$yn - 2.775}] [expr {$x + 0.115}] [expr {$yn - 2.275}]
    set x [expr {$x + 0.9}]
    rect metal1 [expr {$x - 0.115}] [expr {$yp + 2.32}] [expr {$x + 0.115}] [expr {$yp + 2.82}]
}
rect nwell [expr {$xs - 0.6}] [expr {$yp - 3.0}] [expr {$xs + 11.0}] [expr {$yp + 4.3}]

tap_track p vss [expr {$xs - 0.5}] [expr {$xs + 10.5}] [expr {$yn - 3.6}]
tap_track n vdd [expr {$xs - 0.3}] [expr {$xs + 10.5}] [expr {$yp + 3.6}]

dict for {net x} $riser {
    set ys [lsort -real [dict get $reach $net]]
    stub $net $x [expr {[lindex $ys end] + 0.2}]
}
set x [expr {[dict get $riser calb] + 1.0}]

# TOP ROW
# The follower's inputs and outputs leave its south edge, its biases and z outputs leave
# west to columns beside it. The shadow's bp inputs continue its own risers south through
# its rows, and its d outputs, mode controls and pbias leave west.
set columns [list ctrlhp $x nbias [expr {$x + 0.7}] pbias [expr {$x + 1.4}] vcm [expr {$x + 2.1}]]
set x [put_leaf fdccii xsum [expr {$x + 3.3}] top]
foreach {pin net} {ctrl ctrlhp nbias nbias pbias pbias zp vcm zn vcm} {
    side2 xsum $pin $net [dict get $columns $net]
}
foreach {pin net dx} {y1p y1p 0.0 y1n y1n 0.0 y2p lpp 0.0 y2n lpn 0.0 y3p bpp 0.0 y3n bpn 0.0
        y4p dp 0.0 y4n dn 1.09 xp hpp 0.1 xn hpn 0.1} {
    drop2 xsum $pin $net $dx
}
down xsum vdd vdd
down xsum vss vss

set x [expr {$x + 1.0}]
set columns [list dp $x dn [expr {$x + 1.4}] cal [expr {$x + 2.8}] calb [expr {$x + 3.5}] pbias [expr {$x + 4.2}]]
set x [put_leaf shadow xshadow [expr {$x + 5.4}] top]
foreach net {dp dn cal calb pbias} {
    side2 xshadow $net $net [dict get $columns $net]
}
foreach net {bpp bpn vdd vss vcm nbias} {
    down xshadow $net $net
}
set east $x

# BOTTOM ROW
# Upside down, so the cmfb outputs' tail and vcm leave to columns west of each cmfb and
# the ota inputs to columns east of each ota.
set x 20.0
set x [put_leaf cmfb_hp xcmhp $x bottom]
foreach {pin net} {sensep hpp sensen hpn ctrl ctrlhp vdd vdd vss vss} {
    down xcmhp $pin $net
}
side2 xcmhp tail nbias [expr {$x + 1.0}]
side2 xcmhp vcm vcm [expr {$x + 1.7}]
set x [expr {$x + 2.7}]

proc integrator {name cmfb in out ctrl x} {
    set right [put_leaf ota $name [expr {$x + 3.3}] bottom]
    foreach {pin net column} [list ctrl $ctrl 0.0 ntune ntune 0.7 inn ${in}n 1.4 inp ${in}p 2.1] {
        side2 $name $pin $net [expr {$x + $column}]
    }
    foreach {pin net} [list outp ${out}p outn ${out}n vdd vdd vss vss] {
        down $name $pin $net
    }
    set x [put_leaf cmfb $cmfb [expr {$right + 2.0}] bottom]
    foreach {pin net} [list sensep ${out}p sensen ${out}n ctrl $ctrl vdd vdd vss vss] {
        down $cmfb $pin $net
    }
    side2 $cmfb tail ntune [expr {$x + 1.0}]
    side2 $cmfb vcm vcm [expr {$x + 1.7}]
    return [expr {$x + 2.7}]
}
set x [integrator xbp xcmbp hp bp ctrlbp $x]

# The capacitor buses leave west in metal4 to columns beside the array, and kick leaves
# round the far edge.
set columns [list kick $x bpp [expr {$x + 1.4}] lpn [expr {$x + 2.8}] bpn [expr {$x + 4.2}] lpp [expr {$x + 5.6}]]
set x [put_leaf capacitors xcaps [expr {$x + 7.1}] bottom]
foreach net {bpp lpn bpn lpp} {
    lassign [pin_at xcaps $net] xp yp
    set xc [dict get $columns $net]
    wire metal4 $xp $yp $xc $yp 0.6
    via3 $xc $yp
    stub $net $xc $yp
}
lassign [pin_at xcaps kick] xp yp
set yfar [expr {$yp - 2.0}]
set xc [dict get $columns kick]
wire metal4 $xp $yp $xp $yfar 0.48
wire metal4 $xp $yfar $xc $yfar 0.48
via3 $xc $yfar
stub kick $xc $yfar
lassign [pin_at xcaps vss] xp yp
via3 $xp $yp
stub vss $xp $yp

set x [integrator xlp xcmlp bp lp ctrllp [expr {$x + 2.0}]]
set east [expr {max($east, $x) + 1.0}]

# CHECKS
# No two stubs of different nets may run side by side over the same stretch.
foreach a $stubs {
    lassign $a net1 x1 low1 high1
    foreach b $stubs {
        lassign $b net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.65 && $low1 < $high2 + 0.4 && $low2 < $high1 + 0.4} {
            error "stubs of $net1 and $net2 meet at x = $x1"
        }
    }
}

# TRACKS
# Each pair's two tracks span the same length. The shields span the whole channel and
# join the vss rail through one column at the west edge.
foreach {p n} $pairs {
    set xs [concat [dict get $reached $p] [dict get $reached $n]]
    dict set reached $p $xs
    dict set reached $n $xs
}
dict for {net xs} $reached {
    lassign [dict get $tracks $net] y width
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in {vdd vss}} {set x2 $east}
    wire metal4 $x1 $y $x2 $y $width
}
foreach y $shields {
    wire metal4 0.6 $y $east $y 0.3
    via3 1.0 $y
}
wire metal3 1.0 [track_y vss] 1.0 [lindex $shields end] 0.3
via3 1.0 [track_y vss]

# PORTS
foreach net $ports {
    port_label $net metal4 0.3 [track_y $net]
}

select top cell
gds write build/layout/core.gds
quit -noprompt
