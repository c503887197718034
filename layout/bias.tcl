source layout/draw.tcl

cellname rename (UNNAMED) bias
load bias
file mkdir build/layout

# RISERS AND BARS
# Row tracks (metal2) and capacitor or resistor bars (metal4) end on the metal3 riser of
# their net, right of the device rows.
set riser_x [dict create]
set x 56.5
foreach net {vss vdd vcm nbias ibias pbias fx at al ar am go vref vdmp} {
    dict set riser_x $net $x
    set x [expr {$x + 0.8}]
}
set riser_end [expr {$x - 0.4}]
set reach [dict create]
set bars {}

proc riser_via {net y level} {
    global riser_x reach
    set xr [dict get $riser_x $net]
    if {$level == 2} {via2 $xr $y} elseif {$level == 3} {via3 $xr $y}
    dict lappend reach $net $y
    return $xr
}

proc track {net y x1} {
    set xr [riser_via $net $y 2]
    wire metal2 [expr {$x1 - 0.2}] $y [expr {$xr + 0.2}] $y 0.3
}

# A metal4 bar from (x, y) to the riser of its net. Bars of different nets must not meet,
# because they all share one layer over the whole cell.
proc bar {net x y} {
    global bars
    set xr [riser_via $net $y 3]
    set x1 [expr {min($x, $xr) - 0.25}]
    set x2 [expr {max($x, $xr) + 0.25}]
    foreach other $bars {
        lassign $other onet oy ox1 ox2
        if {$onet ne $net && abs($oy - $y) < 0.9 && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
            error "bars $net and $onet meet at y = $y"
        }
    }
    lappend bars [list $net $y $x1 $x2]
    wire metal4 $x1 $y $x2 $y 0.5
}

# TAPS
# Strips in local interconnect, so gate wires in metal1 may cross them. One end is tied
# up to a metal2 track.
proc tap {kind net x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    set xt [expr {$x2 - 0.4}]
    mcon $xt $y
    via1 $xt $y
    track $net $y $xt
}

# DEVICE ROWS
# A row is a list of units {name def l w drain gate source ?dy?} and gaps in um. Every
# unit is one finger, drain on the left. A unit with one net on all terminals is a dummy,
# shorted in metal1. Gate contacts leave on the side given (1 above, -1 below) and rise to
# the gate track of their net.
proc row {kind x y items tracks gates side} {
    set pad [expr {$kind eq "p" ? 0.32 : 0.275}]
    set x0 $x
    foreach item $items {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name def l w drain gate source dy
        if {$dy eq ""} {set dy 0.0}
        set x [expr {$x + $l / 2.0 + 0.5}]
        set yc [expr {$y + $dy}]
        put $def $name $x $yc
        set dx [expr {$l / 2.0 + 0.145}]
        if {$drain eq $gate && $gate eq $source} {
            set extent [expr {$w / 2.0 + $pad + 0.115}]
            rect metal1 [expr {$x - $dx - 0.115}] [expr {$yc - $extent}] [expr {$x + $dx + 0.115}] [expr {$yc + $extent}]
            via1 [expr {$x + $dx}] [dict get $tracks $source]
        } else {
            via1 [expr {$x - $dx}] [dict get $tracks $drain]
            via1 [expr {$x + $dx}] [dict get $tracks $source]
            set ypad [expr {$yc + $side * ($w / 2.0 + $pad)}]
            set ygate [dict get $gates $gate]
            wire metal1 $x $ypad $x $ygate 0.3
            via1 $x $ygate
        }
        set x [expr {$x + $l / 2.0 + 0.5}]
    }
    dict for {net yt} $tracks {track $net $yt $x0}
    dict for {net yt} $gates {track $net $yt $x0}
    return $x
}

set n4 [generate sky130_fd_pr__nfet_01v8 w 4 l 1 guard 0]
set n1 [generate sky130_fd_pr__nfet_01v8 w 1 l 1 guard 0]
set n5 [generate sky130_fd_pr__nfet_01v8 w 5 l 1 guard 0]
set nlong [generate sky130_fd_pr__nfet_01v8 w 4 l 2 guard 0]
set p20 [generate sky130_fd_pr__pfet_01v8 w 20 l 1 guard 0]
set p8 [generate sky130_fd_pr__pfet_01v8 w 8 l 1 guard 0]
set pshort [generate sky130_fd_pr__pfet_01v8 w 20 l 0.35 guard 0]
set plvt [generate sky130_fd_pr__pfet_01v8_lvt w 8 l 0.5 guard 0]

set xrow 20.0

# NBIAS MIRROR
# The diode in the middle, its 4 um copies around it. xat is the schematic's 1 um copy,
# shifted so that its fingers reach the at and vss tracks.
set ya 3.5
set right_a [row n $xrow $ya [list \
    [list mirror_dummy0 $n4 1 4 vss vss vss] \
    [list xfs1 $n4 1 4 vcm nbias vss] \
    [list xpm $n4 1 4 pbias nbias vss] \
    [list xfs2 $n4 1 4 vcm nbias vss] \
    [list xnd $n4 1 4 ibias ibias vss] \
    [list xfs3 $n4 1 4 vcm nbias vss] \
    [list xfb $n4 1 4 fx nbias vss] \
    [list xat $n1 1 1 at nbias vss 0.9] \
    [list mirror_dummy1 $n4 1 4 vss vss vss]] \
    [dict create pbias [expr {$ya - 1.8}] fx [expr {$ya - 1.2}] vcm [expr {$ya - 0.6}] \
        ibias $ya vss [expr {$ya + 0.6}] at [expr {$ya + 1.2}]] \
    [dict create nbias [expr {$ya + 2.9}] ibias [expr {$ya + 3.5}]] 1]

# INPUT PAIR AND OUTPUT MIRROR
# The pair is ABBA, so both inputs share one centroid.
set yb [expr {$ya + 8.2}]
set right_b [row n $xrow $yb [list \
    [list pair_dummy0 $n5 1 5 vss vss vss] \
    [list xa1_0 $n5 1 5 al vcm at] \
    [list xa2_0 $n5 1 5 ar vref at] \
    [list xa2_1 $n5 1 5 ar vref at] \
    [list xa1_1 $n5 1 5 al vcm at] \
    [list pair_dummy1 $n5 1 5 vss vss vss] \
    1.0 \
    [list sink_dummy0 $nlong 2 4 vss vss vss] \
    [list xam $nlong 2 4 am am vss] \
    [list xas $nlong 2 4 go am vss] \
    [list sink_dummy1 $nlong 2 4 vss vss vss]] \
    [dict create al [expr {$yb - 1.5}] at [expr {$yb - 0.9}] ar [expr {$yb - 0.3}] \
        vss [expr {$yb + 0.3}] am [expr {$yb + 0.9}] go [expr {$yb + 1.5}]] \
    [dict create vcm [expr {$yb + 3.4}] vref [expr {$yb + 4.0}] am [expr {$yb + 4.6}]] 1]

# PMOS ROW
# Amplifier loads LRFO OFRL about one centroid, the pbias diode between dummies, the
# follower's source device, and the flipped follower in a well of its own at vcm.
set yc [expr {$yb + 22.0}]
set gate_base [expr {$yc - 11.0}]
set right_c [row p $xrow $yc [list \
    [list load_dummy0 $p20 1 20 vdd vdd vdd] \
    [list xal_0 $p20 1 20 al al vdd] \
    [list xar_0 $p20 1 20 ar ar vdd] \
    [list xaf_0 $p20 1 20 am al vdd] \
    [list xao_0 $p20 1 20 go ar vdd] \
    [list xao_1 $p20 1 20 go ar vdd] \
    [list xaf_1 $p20 1 20 am al vdd] \
    [list xar_1 $p20 1 20 ar ar vdd] \
    [list xal_1 $p20 1 20 al al vdd] \
    [list load_dummy1 $p20 1 20 vdd vdd vdd] \
    0.5 \
    [list diode_dummy0 $p8 1 8 vdd vdd vdd] \
    [list xpd $p8 1 8 pbias pbias vdd] \
    [list diode_dummy1 $p8 1 8 vdd vdd vdd] \
    0.5 \
    [list xf2 $pshort 0.35 20 vcm fx vdd] \
    4.0 \
    [list xf1 $plvt 0.5 8 fx go vcm]] \
    [dict create vdd [expr {$yc - 2.1}] al [expr {$yc - 1.5}] ar [expr {$yc - 0.9}] \
        am [expr {$yc - 0.3}] go [expr {$yc + 0.3}] pbias [expr {$yc + 0.9}] \
        vcm [expr {$yc + 1.5}] fx [expr {$yc + 2.1}]] \
    [dict create al $gate_base ar [expr {$gate_base - 0.6}] pbias [expr {$gate_base - 1.2}] \
        fx [expr {$gate_base - 1.8}] go [expr {$gate_base - 2.4}]] -1]

# xf2's unused top gate contact is under metal1's least area on its own
patch metal1 [expr {$right_c - 6.175}] [expr {$yc + 10.32}] 0.3 0.32

if {$right_c + 1.5 > [dict get $riser_x vss]} {
    error "the device rows run into the risers"
}

# TAPS AND WELLS
# The follower's well (vcm) holds the last unit of the row, 2.3 um clear of the vdd well.
tap p vss $xrow $right_a [expr {$ya - 3.0}]
tap p vss $xrow $right_b [expr {$yb - 3.5}]
set vdd_well [expr {$right_c - 4.6}]
set ywell_low [expr {$gate_base - 4.0}]
tap n vdd [expr {$xrow + 0.3}] [expr {$vdd_well - 0.5}] [expr {$ywell_low + 0.6}]
tap n vdd [expr {$xrow + 0.3}] [expr {$vdd_well - 0.5}] [expr {$yc + 11.2}]
rect nwell [expr {$xrow - 0.4}] $ywell_low $vdd_well [expr {$yc + 11.8}]
tap n vcm [expr {$right_c - 1.6}] [expr {$right_c + 0.6}] [expr {$yc + 5.2}]
rect nwell [expr {$right_c - 2.3}] [expr {$yc - 4.8}] [expr {$right_c + 1.1}] [expr {$yc + 5.8}]

# RESISTORS
# The divider's 19 segments and a dummy at each end as one array, joined in metal1 end
# to end. Segment k meets k + 1 at the bottom for even k, so vref (the bottom joint of
# segments 6 and 7) is 12 of 19 segments above vss.
proc terminal {x y net} {
    stack $x $y 4
    patch metal3 $x $y 0.6 0.6
    bar $net $x $y
}

set pitch 0.83
set xd 2.0
set ydiv [expr {$ya + 12.5}]
set half 10.0
set divider [generate sky130_fd_pr__res_high_po_0p35 l 20 nx 21 guard 0]
put $divider divider [expr {$xd + 10 * $pitch}] $ydiv
set top [expr {$ydiv + $half + 1.05}]
set bottom [expr {$ydiv - $half - 1.05}]
for {set k 0} {$k < 18} {incr k} {
    set x1 [expr {$xd + ($k + 1) * $pitch}]
    set yj [expr {$k % 2 == 0 ? $bottom : $top}]
    rect metal1 [expr {$x1 - 0.125}] [expr {$yj - 0.9}] [expr {$x1 + $pitch + 0.125}] [expr {$yj + 0.4}]
}
# Dummies: both ends on the net of their neighbour's outer end
foreach {k yj} [list 0 $top 20 $bottom] {
    set x1 [expr {$xd + $k * $pitch}]
    set x2 [expr {$k == 0 ? $x1 + $pitch : $x1 - $pitch}]
    rect metal1 [expr {min($x1, $x2) - 0.125}] [expr {$yj - 0.4}] [expr {max($x1, $x2) + 0.125}] [expr {$yj + 0.4}]
    via1 $x1 $top
    via1 $x1 $bottom
    wire metal2 $x1 $bottom $x1 $top 0.3
}
terminal [expr {$xd + 1 * $pitch}] $top vdd
terminal [expr {$xd + 7.5 * $pitch}] [expr {$bottom - 0.6}] vref
terminal [expr {$xd + 19 * $pitch}] [expr {$bottom + 0.8}] vss

# Reference filter and damping resistor above the divider
set yr [expr {$top + 7.5}]
put [generate sky130_fd_pr__res_high_po_0p35 l 5 guard 0] xnf 4.0 $yr
terminal 4.0 [expr {$yr - 3.55}] ibias
terminal 4.0 [expr {$yr + 3.55}] nbias
put [generate sky130_fd_pr__res_high_po_1p41 l 1.5 guard 0] xvr 10.0 $yr
terminal 10.0 [expr {$yr - 1.8}] vcm
terminal 10.0 [expr {$yr + 1.8}] vdmp

# CAPACITORS
# The small plates and the servo pole stacked next to the risers, then the vdmp and vcm
# arrays. Stacked plates send their top plates left in metal4, and the arrays drop theirs
# into a metal4 channel under the cell, each further array on a lower bar.
proc mim {name w nx ny x y} {
    set def [generate sky130_fd_pr__cap_mim_m3_1 w $w l $w nx $nx ny $ny]
    set width [expr {$nx * $w + ($nx - 1) * 3.06}]
    set height [expr {$ny * $w + ($ny - 1) * 1.6}]
    set xc [expr {$x + $width / 2.0 + 0.93}]
    set yc [expr {$y + $height / 2.0}]
    put $def $name $xc $yc
    set left [expr {$xc - 0.73 - $width / 2.0}]
    set columns {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend columns [expr {$left + $k * ($w + 3.06) + $w / 2.0}]
    }
    return [list $left [expr {$left + $width}] $y [expr {$y + $height}] $columns]
}

set xcap [expr {$riser_end + 1.5}]
set stacked {}
set y 0.0
foreach {name size top bottom ybar} {xpc 10 pbias vdd 2.5 xnc 10 nbias vss 16.5 xvf 10 vref vss 29.5 xgc 30 go vss 49.5} {
    lassign [mim $name $size 1 1 $xcap $y] left right low high
    bar $top [expr {$left + 1.0}] $ybar
    lappend stacked [list $name $bottom $left $right $low $high]
    set y [expr {$high + 2.0}] ;# a MIM stays 1.34 um from the next plate's metal3 (capm.11)
}
set column_right [expr {$xcap + 30.0 + 2.0}]

# Bottom plates leave through the generator's metal4 contact strip, 1.4 um east of the
# plate, because metal3 added next to a plate breaks the MIM spacing rule (capm.11).
proc strip {plate} {
    lassign $plate name bottom left right low high
    return [expr {$right + 1.4}]
}

# xpc's bottom plate (vdd) drops into the channel under the cell
set plate [lindex $stacked 0]
set xs [strip $plate]
wire metal4 $xs [expr {[lindex $plate 4] + 0.5}] $xs -1.2 0.48
bar vdd $xs -1.2

# vss plates of the stack, joined strip to strip, then over the top to the vss riser
foreach lower [lrange $stacked 1 end-1] upper [lrange $stacked 2 end] {
    set x1 [strip $lower]
    set x2 [strip $upper]
    set ymid [expr {([lindex $lower 5] + [lindex $upper 4]) / 2.0}]
    wire metal4 $x1 [expr {[lindex $lower 5] - 0.5}] $x1 $ymid 0.48
    wire metal4 [expr {min($x1, $x2) - 0.24}] $ymid [expr {max($x1, $x2) + 0.24}] $ymid 0.5
    wire metal4 $x2 $ymid $x2 [expr {[lindex $upper 4] + 0.5}] 0.48
}
set plate [lindex $stacked end]
set xs [strip $plate]
set ytop [expr {[lindex $plate 5] + 1.3}]
wire metal4 $xs [expr {[lindex $plate 5] - 0.5}] $xs $ytop 0.48
bar vss $xs $ytop

set arrays {}
set x [expr {$column_right + 1.5}]
foreach {name size nx ny top} {xvd 21 3 3 vdmp xvc 22.5 2 2 vcm} {
    lassign [mim $name $size $nx $ny $x 0.0] left right low high columns
    rect metal3 [expr {$left - 0.2}] [expr {$low - 0.2}] [expr {$right + 0.2}] [expr {$high + 0.2}]
    lappend arrays [list $name $top $left $right $low $high $columns]
    set x [expr {$right + 3.5}]
}

# Channel bars: vdd (above), vdmp, vcm, then vss on metal3 below them. Each array's vss
# tab leaves its plate east of the last column, 1.36 um from the MIM edge.
set ybar -2.2
foreach array $arrays {
    lassign $array name net left right low high columns
    foreach xcol $columns {
        wire metal4 $xcol [expr {$low + 1.0}] $xcol $ybar 0.5
    }
    bar $net [lindex $columns end] $ybar
    set ybar [expr {$ybar - 1.0}]
}
set ysub [expr {$ybar - 0.6}]
foreach array $arrays {
    lassign $array name net left right low high
    set xtab [expr {$right + 1.51}]
    rect metal3 [expr {$xtab - 0.15}] [expr {$ysub - 0.3}] [expr {$xtab + 0.15}] $low
}
set xr [riser_via vss $ysub 0]
rect metal3 [expr {$xr - 0.2}] [expr {$ysub - 0.3}] [expr {$xtab + 0.15}] [expr {$ysub + 0.3}]

# RISERS
dict for {net xr} $riser_x {
    set ys [lsort -real [dict get $reach $net]]
    rect metal3 [expr {$xr - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xr + 0.2}] [expr {[lindex $ys end] + 0.9}]
}

# PORTS
# Labels sit just above the top via of each riser.
foreach net {vdd vss ibias vcm nbias pbias} {
    port_label $net metal3 [dict get $riser_x $net] [expr {[lindex [lsort -real [dict get $reach $net]] end] + 0.6}]
}

select top cell
gds write build/layout/bias.gds
quit -noprompt
