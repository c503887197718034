source layout/draw.tcl

cellname rename (UNNAMED) limiter
load limiter
drc off

# CHANNELS
# Tracks in metal2 at a 0.6 um pitch, nets listed from the bottom up. ch0 holds the gates
# of the tail row, ch1 the drains and sources of the tail and pair rows, ch2 the pair gates
# and the pfet drains and sources, ch3 the pfet gates that are not diodes. Nets of one
# phase are kept together, and a dash leaves an empty track between the two phases, which
# halved the extracted a1n to a1p coupling (3.2 to 1.7 fF).
set pitch 0.6
set channels {
    ch0 {nbias cal calb}
    ch1 {e1 e2 e3 e4 cs vss t3 t2 t1 co a2p a1p - a1n a2n m3}
    ch2 {inp inn a1p a2p - a2n a1n vdd co s3 s4 m3 cs}
    ch3 {calb co}
}
set tracks [dict create]
set uses [dict create]

proc channel {name bottom} {
    global channels pitch tracks
    set y [expr {$bottom + 0.3}]
    foreach net [dict get $channels $name] {
        dict set tracks $name $net $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.3}]
}

proc track {name net} {
    global tracks
    return [dict get $tracks $name $net]
}

# Marks x as a point that the track must reach.
proc use {name net x} {
    global uses
    dict lappend uses $name/$net $x
    return [track $name $net]
}

proc draw_tracks {} {
    global uses
    dict for {key xs} $uses {
        lassign [split $key /] name net
        set xs [lsort -real $xs]
        set y [track $name $net]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# DEVICES
# One generator call for each size. The generator places the diffusion 0.155 um (nfet)
# or 0.18 um (pfet) above the cell's origin when the gate contact is on one side only,
# and the gate contact 0.275 or 0.32 um outside the diffusion.
set cells [dict create]

proc unit {type w l} {
    global cells
    set key $type/$w/$l
    if {![dict exists $cells $key]} {
        dict set cells $key [generate sky130_fd_pr__$type w $w l $l nf 1 guard 0 topc 0]
    }
    return [dict get $cells $key]
}

proc polarity {type} {
    return [expr {[string match pfet* $type] ? "p" : "n"}]
}

proc span {l} {
    return [expr {$l + 0.58}]
}

# A row is a list of devices {name type w l {left right} gate} and gaps in um, from x0 to
# the right, with the gate-side diffusion edge at edge. up = 1 puts the gate contacts
# above the diffusion. Drains and sources drop to the sd channel and gates to the gate
# channel. A gate that is also one of the device's own strips is a diode and is strapped
# at the contact, and pads of the same gate net next to a diode share the strap. A dummy
# is shorted in metal1 and tied to the tap strip at ytap.
proc row {items x0 edge up sd gch ytap} {
    global centre
    set x $x0
    set placed {}
    set sign [expr {$up ? 1 : -1}]
    set pads [dict create]
    set diodes {}
    foreach item $items {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name type w l strips gate
        set offset [expr {[polarity $type] eq "p" ? 0.18 : 0.155}]
        set contact [expr {[polarity $type] eq "p" ? 0.32 : 0.275}]
        set xc [expr {$x + [span $l] / 2.0}]
        dict set centre $name $xc
        if {$up} {
            put [unit $type $w $l] $name $xc [expr {$edge - $w / 2.0 + $offset}] v
        } else {
            put [unit $type $w $l] $name $xc [expr {$edge + $w / 2.0 - $offset}]
        }
        set far [expr {$edge - $sign * $w}]
        set ypad [expr {$edge + $sign * $contact}]
        set dx [expr {$l / 2.0 + 0.145}]

        if {$gate eq "dummy"} {
            rect metal1 [expr {$xc - $dx - 0.115}] $far [expr {$xc + $dx + 0.115}] [expr {$ypad + $sign * 0.115}]
            rect metal1 [expr {$xc - 0.13}] $ypad [expr {$xc + 0.13}] $ytap
            mcon $xc $ytap
        }
        foreach net $strips side {-1 1} {
            set xs [expr {$xc + $side * $dx}]
            set yt [use $sd $net $xs]
            drop $net $xs [expr {$far + $sign * 0.2}] $yt
            if {$net eq $gate} {
                rect metal1 [expr {$xs - 0.115}] $far [expr {$xs + 0.115}] [expr {$ypad + $sign * 0.115}]
                lappend diodes $gate
                dict lappend pads $gate $xs
            }
        }
        if {$gate ne "dummy"} {
            dict lappend pads $gate $xc
        }
        set x [expr {$xc + [span $l] / 2.0}]
        lappend placed [list $gate $xc $ypad]
    }

    # Diode straps along the contact line, every other gate to its channel
    foreach entry $placed {
        lassign $entry gate xc ypad
        if {$gate eq "dummy"} continue
        if {$gate in $diodes} {
            set xs [lsort -real [dict get $pads $gate]]
            rect metal1 [expr {[lindex $xs 0] - 0.115}] [expr {$ypad - 0.115}] \
                [expr {[lindex $xs end] + 0.115}] [expr {$ypad + 0.115}]
        } else {
            drop $gate $xc $ypad [use $gch $gate $xc]
        }
    }
    return $x
}

# Vertical metal1 from a terminal to its track. Drops of the rows above and below a
# channel meet there, so any two of different nets that would touch stop the script.
# Two of one net that come closer than the via spacing share one via and are bridged.
set drops {}

proc drop {net x y1 y2} {
    global drops
    set low [expr {min($y1, $y2) - 0.16}]
    set high [expr {max($y1, $y2) + 0.16}]
    set via 1
    foreach other $drops {
        lassign $other net2 x2 low2 high2 end2
        if {abs($x - $x2) >= 0.4 || $low >= $high2 + 0.14 || $low2 >= $high + 0.14} continue
        if {$net ne $net2} {
            error "drops $net and $net2 touch at x = $x"
        }
        if {$end2 == $y2} {
            set via 0
            rect metal1 [expr {min($x, $x2) - 0.13}] [expr {$y2 - 0.16}] [expr {max($x, $x2) + 0.13}] [expr {$y2 + 0.16}]
        } else {
            rect metal1 [expr {min($x, $x2) - 0.13}] [expr {max($low, $low2) + 0.16}] \
                [expr {max($x, $x2) + 0.13}] [expr {min($high, $high2) - 0.16}]
        }
    }
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    if {$via} {via1 $x $y2}
    lappend drops [list $net $x $low $high $y2]
}

proc widest {items} {
    set w 0.0
    foreach item $items {
        if {[llength $item] > 1} {set w [expr {max($w, [lindex $item 2])}]}
    }
    return $w
}

# ROWS
set n nfet_01v8
set pl pfet_01v8_lvt
set p pfet_01v8

# Enables, tails at the nbias master's size between dummies, output hold-down
set tails [list \
    [list xe1 $n 2 0.15 {e1 vss} cal] 0.4 \
    [list xe2 $n 2 0.15 {e2 vss} cal] 0.4 \
    [list xe3 $n 2 0.15 {e3 vss} cal] 0.4 \
    [list xe4 $n 2 0.15 {e4 vss} cal] 1.0 \
    [list xt_d0 $n 4 1 {vss vss} dummy] 0.4 \
    [list xt1 $n 4 1 {t1 e1} nbias] 0.4 \
    [list xt2 $n 4 1 {t2 e2} nbias] 0.4 \
    [list xt3 $n 4 1 {t3 e3} nbias] 0.4 \
    [list xt4 $n 4 1 {cs e4} nbias] 0.4 \
    [list xt_d1 $n 4 1 {vss vss} dummy] 1.0 \
    [list xco $n 0.42 0.15 {co vss} calb]]

# Input pairs ABBA between dummies. Each half keeps its drain on the outside, so that
# both sides see current in both directions.
set pairs {}
set gap 0.0
foreach {type a b da db tail ga gb} {
    nfet_01v8 xi1 xi2 a1n a1p t1 inp inn
    nfet_01v8_lvt xi3 xi4 a2n a2p t2 a1p a1n
    nfet_01v8_lvt xi5 xi6 m3 co t3 a2p a2n
} {
    set l [expr {$type eq "nfet_01v8" ? 0.5 : 0.15}]
    if {$gap > 0} {lappend pairs $gap}
    lappend pairs [list ${a}_d0 $type 2 $l {vss vss} dummy] 0.4 \
        [list ${a}a $type 2 $l [list $da $tail] $ga] 0.4 \
        [list ${b}a $type 2 $l [list $tail $db] $gb] 0.4 \
        [list ${b}b $type 2 $l [list $db $tail] $gb] 0.4 \
        [list ${a}b $type 2 $l [list $tail $da] $ga] 0.4 \
        [list ${b}_d1 $type 2 $l {vss vss} dummy]
    set gap 1.6
}

# Loads in pairs with their drains outside, mirror and its switches, the common-source
# stage. Each group is placed over its own pair.
set loads1 [list \
    [list xl_d0 $pl 3 0.5 {vdd vdd} dummy] 0.4 \
    [list xl1 $pl 3 0.5 {a1n vdd} a1n] 0.4 \
    [list xl2 $pl 3 0.5 {vdd a1p} a1p]]
set loads2 [list \
    [list xl3 $pl 4 0.5 {a2n vdd} a2n] 0.4 \
    [list xl4 $pl 4 0.5 {vdd a2p} a2p]]
set loads3 [list \
    [list xm3 $pl 2 0.5 {s3 m3} m3] 0.4 \
    [list xm4 $pl 2 0.5 {s4 co} m3] 0.4 \
    [list xcs $pl 2 0.5 {vdd cs} co] 0.8 \
    [list xs3 $p 4 0.15 {s3 vdd} calb] 0.4 \
    [list xs4 $p 4 0.15 {vdd s4} calb] 0.4 \
    [list xl_d1 $p 4 0.15 {vdd vdd} dummy]]
set loads [concat $loads1 $loads2 $loads3]

proc extent {items} {
    set total 0.0
    foreach item $items {
        if {[llength $item] == 1} {
            set total [expr {$total + $item}]
        } else {
            set total [expr {$total + [span [lindex $item 3]]}]
        }
    }
    return $total
}

# STACK
# Channels and rows from the bottom up: ch0, tails (gates down), ch1, pairs (gates up),
# ch2, pfets (gates up), ch3.
set x0 0.0
set level [channel ch0 0.0]
set edge_a [expr {$level + 1.45}]
set ytap_a [expr {$edge_a - 1.0}]

set level [channel ch1 [expr {$edge_a + [widest $tails] + 0.4}]]
set bottom_b [expr {$level + 0.4}]
set edge_b [expr {$bottom_b + [widest $pairs]}]
set ytap_b [expr {$edge_b + 1.0}]

set level [channel ch2 [expr {$edge_b + 1.45}]]
set bottom_c [expr {$level + 0.4}]
set edge_c [expr {$bottom_c + [widest $loads]}]
set ytap_c [expr {$edge_c + 1.05}]

channel ch3 [expr {$edge_c + 1.5}]

set end_b [row $pairs $x0 $edge_b 1 ch1 ch2 $ytap_b]
# The tail row ends 0.4 um short of the pairs, where no drain of one row meets a track
# of the other.
set start_a [expr {$end_b - [extent $tails] - 0.4}]
set end_a [row $tails $start_a $edge_a 0 ch1 ch0 $ytap_a]

# The loads and the mirror centre on the middle of their pair, between the B halves.
proc middle {b} {
    global centre
    return [expr {([dict get $centre ${b}a] + [dict get $centre ${b}b]) / 2.0}]
}
set start_c [expr {[middle xi2] - 0.2 - 2 * 1.08 - 0.4}]
row $loads1 $start_c $edge_c 1 ch2 ch3 $ytap_c
row $loads2 [expr {[middle xi4] - 0.2 - 1.08}] $edge_c 1 ch2 ch3 $ytap_c
set end_c [row $loads3 [expr {[middle xi6] - 0.6 - 1.08 - 0.4}] $edge_c 1 ch2 ch3 $ytap_c]

# TAPS AND WELL
# Each strip reaches its supply through the dummies that are tied onto it.
tap_strip p [expr {$start_a - 0.3}] [expr {$end_a + 0.3}] $ytap_a
tap_strip p [expr {$x0 - 0.3}] [expr {$end_b + 0.3}] $ytap_b
tap_strip n [expr {$start_c - 0.3}] [expr {$end_c + 0.3}] $ytap_c
rect nwell [expr {$start_c - 0.8}] [expr {$bottom_c - 0.4}] [expr {$end_c + 0.8}] [expr {$ytap_c + 0.6}]

# OUTPUT INVERTER
# The kit cell with its tap cell beside it, in the band of the pair row right of the
# risers. The vss, cs and vdd risers pass over it and drop onto its rails and input.
set right [expr {max($end_a, $end_b, $end_c)}]
set xr [expr {$right + 1.2}]
foreach net {m3 co calb} {
    dict set riser $net $xr
    set xr [expr {$xr + 0.8}]
}
set xinv [expr {$xr - 0.27}]
set yinv [expr {$bottom_b + 0.3}]
put sky130_fd_sc_hd__inv_2 xb2 $xinv $yinv
put sky130_fd_sc_hd__tapvpwrvgnd_1 xb2_tap [expr {$xinv + 1.38}] $yinv
dict set riser cs [expr {$xinv + 0.27}]
dict set riser vss [expr {$xinv + 0.95}]
dict set riser vdd [expr {$xinv + 1.65}]

mcon [expr {$xinv + 0.27}] [expr {$yinv + 1.16}]
stack [expr {$xinv + 0.27}] [expr {$yinv + 1.16}] 3
stack [expr {$xinv + 0.95}] $yinv 3
stack [expr {$xinv + 1.65}] [expr {$yinv + 2.72}] 3
set xosc [expr {$xinv + 2.6}]
set yosc [expr {$yinv + 2.0}]
mcon [expr {$xinv + 0.73}] $yosc
via1 [expr {$xinv + 0.73}] $yosc
wire metal2 [expr {$xinv + 0.6}] $yosc $xosc $yosc 0.3

# RISERS
# Signal risers sit in the gaps between the pair groups, the rest in one column at the
# right. Each joins its net's tracks in the channels listed.
foreach {net device offset} {a1n xi2_d1 0.4 a1p xi2_d1 1.2 a2n xi4_d1 0.4 a2p xi4_d1 1.2} {
    dict set riser $net [expr {[dict get $centre $device] + 0.54 + $offset}]
}

set reach [dict create]
foreach {net names} {
    a1n {ch1 ch2} a1p {ch1 ch2} a2n {ch1 ch2} a2p {ch1 ch2} m3 {ch1 ch2}
    co {ch1 ch2 ch3} calb {ch0 ch3} cs {ch1 ch2} vss {ch1} vdd {ch2}
} {
    set x [dict get $riser $net]
    foreach name $names {
        set y [use $name $net $x]
        via2 $x $y
        dict lappend reach $net $y
    }
}
dict lappend reach cs [expr {$yinv + 1.16}]
dict lappend reach vss $yinv
dict lappend reach vdd [expr {$yinv + 2.72}]
dict for {net ys} $reach {
    set ys [lsort -real $ys]
    set x [dict get $riser $net]
    rect metal3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
}

# PORTS
foreach {net name} {nbias ch0 cal ch0 inp ch2 inn ch2} {
    set xs [lsort -real [dict get $uses $name/$net]]
    set x [expr {[lindex $xs 0] - 0.1}]
    port_label $net metal2 $x [track $name $net]
}
port_label calb metal3 [dict get $riser calb] [track ch0 calb]
port_label vss metal3 [dict get $riser vss] [track ch1 vss]
port_label vdd metal3 [dict get $riser vdd] [track ch2 vdd]
port_label osc metal2 [expr {$xosc - 0.15}] $yosc

draw_tracks

select top cell
file mkdir build/layout
gds write build/layout/limiter.gds
quit -noprompt
