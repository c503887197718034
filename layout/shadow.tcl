source layout/draw.tcl
source layout/rows.tcl
load shadow -force
drc off

# Ties a tap strip end to the riser of its net.
proc tie {net x y} {
    global riser_x
    mcon $x $y
    via1 $x $y
    set xr [dict get $riser_x $net]
    rect metal2 $x [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    riser_at $net $xr $y
}

# Metal2 stub from a terminal at (x, y) to the riser of its net
proc stub {net x y} {
    global riser_x
    via1 $x $y
    set xr [dict get $riser_x $net]
    rect metal2 $x [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    riser_at $net $xr $y
}

# Repeats a pattern of {name strips gate} over one device size.
proc units {type w l nf pattern} {
    set items {}
    foreach entry $pattern {
        lassign $entry name strips gate
        lappend items [list $name $type $w $l $nf $strips $gate] 0.4
    }
    return $items
}

proc dummy {name type w l nf net} {
    return [list [list $name $type $w $l $nf [lrepeat [expr {$nf + 1}] $net] dummy] 0.4]
}

# DEVICE ROWS
set n nfet_01v8
set p pfet_01v8
set lvt pfet_01v8_lvt

# Servo inputs as one common-centroid group, e1 e2 e3 e4 e4 e3 e2 e1
set servo [dummy xe_d0 $n 20 8 1 vss]
foreach k {0 1} {
    set group {{xe1 {xl te1} rp} {xe2 {xr te1} rn} {xe3 {xl te2} tn} {xe4 {te2 xr} tp}}
    if {$k} {set group [lreverse $group]}
    foreach entry $group {
        lassign $entry name strips gate
        lappend servo [list ${name}_$k $n 20 8 1 $strips $gate] 0.4
    }
}
lappend servo {*}[dummy xe_d1 $n 20 8 1 vss] 1.0
lappend servo {*}[units $n 16 8 2 {{xte1 {vss te1 vss} nbias} {xte2 {vss te2 vss} nbias}}]
set servo [lrange $servo 0 end-1]

# Replica pair ABBA ABBA, then the small load-bias devices
set replica [dummy xr_d0 $n 20 4 2 vss]
foreach side {A B B A A B B A} k {0 0 1 1 2 2 3 3} {
    if {$side eq "A"} {
        lappend replica [list xr1_$k $n 20 4 2 {ra tr ra} gp] 0.4
    } else {
        lappend replica [list xr2_$k $n 20 4 2 {rb tr rb} gn] 0.4
    }
}
lappend replica {*}[dummy xr_d1 $n 20 4 2 vss] 1.0
lappend replica {*}[units $n 2 0.15 1 {{xcr1 {rn ra} vdd} {xcr2 {rb rp} vdd}}] 1.0
lappend replica {*}[units $n 2 4 1 {{xb1 {bd ba} br} {xb2 {ba pl} vcm}}] 1.0
lappend replica {*}[units $n 3 0.15 1 {{xbp_0 {bc bt} vcm} {xbp_1 {bt bc} vcm}}]
lappend replica {*}[units $n 2 0.15 1 {{xbc {br bc} vdd}}]
set replica [lrange $replica 0 end-1]

# Segment tails and the replica tail in one row, then the single nbias sinks
set tails [dummy xt_d0 $n 6 2 2 vss]
set order {tm ts1 ts2 ts2 ts1 tm tm ts1 ts2 tr ts2 ts1 tm tm ts1 ts2}
set k 0
foreach net $order {
    set name [dict get {tm xtm ts1 xtf ts2 xtk tr xtg} $net]
    lappend tails [list ${name}_$k $n 6 2 2 [list vss $net vss] nbias] 0.4
    incr k
}
lappend tails [list xtb $n 6 2 1 {bt vss} nbias] 0.4
lappend tails [list xtd $n 6 2 1 {vss prl} nbias] 0.4
lappend tails {*}[dummy xt_d1 $n 6 2 2 vss] 1.0
lappend tails {*}[units $n 1 2 1 {{xbt {ba vss} nbias}}]
lappend tails {*}[units $n 4 1 2 {{xisn {sn - vss} nbias}}]
lappend tails {*}[units $n 4 1 2 {{xes {vss vg vss} nbias}}]
lappend tails {*}[dummy xs_d0 $n 4 1 1 vss]
set tails [lrange $tails 0 end-1]

# Main pair units, one ABBA group at a time, the main segment (m), the fixed half (s) and
# the reversing half (k) interleaved so that all three share the row's centroid
set segments {m {xmp ma xmn mb tm} s {xsp sa xsn sb ts1} k {xkp ka xkn kb ts2}}
set count {m 0 s 0 k 0}
set pair [dummy xp_d0 $n 3 0.15 1 vss]
foreach segment {m s k k s m k m s m s k s k m} {
    lassign [dict get $segments $segment] pa da pb db source
    set k [dict get $count $segment]
    dict incr count $segment
    lappend pair [list ${pa}_[expr {2 * $k}] $n 3 0.15 1 [list $da $source] bpp] 0.4
    lappend pair [list ${pb}_[expr {2 * $k}] $n 3 0.15 1 [list $source $db] bpn] 0.4
    lappend pair [list ${pb}_[expr {2 * $k + 1}] $n 3 0.15 1 [list $db $source] bpn] 0.4
    lappend pair [list ${pa}_[expr {2 * $k + 1}] $n 3 0.15 1 [list $source $da] bpp] 0.4
}
lappend pair {*}[dummy xp_d1 $n 3 0.15 1 vss]
set pair [lrange $pair 0 end-1]

# Cascodes, switches and neutralisation devices over their own segments. Drains face
# the cascode sources or a drain of their own side, never the other d.
set cascodes [dummy xc_d0 $n 15 0.15 1 vss]
lappend cascodes {*}[units $n 15 0.15 1 {{xnm2 {ma ma} bpn}}]
lappend cascodes {*}[units $n 10 0.15 1 {{xcm1 {dn ma} vdd} {xcm2 {mb dp} vdd}}]
lappend cascodes {*}[units $n 15 0.15 1 {{xnm1 {mb mb} bpp} {xns2 {sa sa} bpn}}]
lappend cascodes {*}[units $n 10 0.15 1 {{xcs1 {dn sa} vdd} {xcs2 {sb dp} vdd}}]
lappend cascodes {*}[units $n 15 0.15 1 {{xns1 {sb sb} bpp} {xnk2 {ka ka} bpn}}]
lappend cascodes {*}[units $n 10 0.15 1 {{xka {dn ka} cal} {xkc {ka dp} calb} {xkb {dp kb} cal} {xkd {kb dn} calb}}]
lappend cascodes {*}[units $n 15 0.15 1 {{xnk1 {kb kb} bpp}}]
lappend cascodes {*}[dummy xc_d1 $n 15 0.15 1 vss]
set cascodes [lrange $cascodes 0 end-1]

# R_T and its replica segments in one array on vg. afilt is the schematic's default, and
# the segment width and the reference tap follow it as spice/shadow.spice writes them.
set afilt 1.13
set wseg [expr {round(5.2 / $afilt / 0.005) * 0.005}]
set ltap [expr {round((4 * 0.2 * $afilt * 88 - 1.2) / 0.005) * 0.005}]
set ltrest [expr {round(((1 - 4 * 0.2 * $afilt) * 88 - 1.2) / 0.005) * 0.005}]
set triode [dummy xrt_d0 $lvt $wseg 0.35 1 vcm]
set pattern {
    {xrtp_0 {dp vcm}} {xrtn_0 {vcm dn}} {xrtn_1 {dn vcm}} {xrtp_1 {vcm dp}}
    {xrrp1 {rp rp1}} {xrrn1 {rn rn1}} {xrrn2 {rn1 rn2}} {xrrp2 {rp1 rp2}}
    {xrtn_2 {dn vcm}} {xrtp_2 {vcm dp}}
    {xrrp3 {rp2 rp3}} {xrrn3 {rn2 rn3}} {xrrn4 {rn3 vcm}} {xrrp4 {rp3 vcm}}
    {xrtp_3 {dp vcm}} {xrtn_3 {vcm dn}} {xrtn_4 {dn vcm}} {xrtp_4 {vcm dp}}
}
foreach entry $pattern {
    lassign $entry name strips
    lappend triode [list $name $lvt $wseg 0.35 1 $strips vg] 0.4
}
lappend triode {*}[dummy xrt_d1 $lvt $wseg 0.35 1 vcm]

# d loads, fifteen units a side interdigitated, two units to a device around one shared
# drain, with the load-bias copy at the end
set loads [dummy xl_d0 $p 8 0.35 1 vdd]
set k 0
foreach side [concat {*}[lrepeat 3 {A B B A}] A B a b] {
    switch $side {
        A {lappend loads [list xlp_$k $p 8 0.35 2 {vdd dp vdd} pl] 0.4}
        B {lappend loads [list xln_$k $p 8 0.35 2 {vdd dn vdd} pl] 0.4}
        a {lappend loads [list xlp_$k $p 8 0.35 1 {vdd dp} pl] 0.4}
        b {lappend loads [list xln_$k $p 8 0.35 1 {dn vdd} pl] 0.4}
    }
    incr k
}
lappend loads [list xbl $p 8 0.35 1 {br vdd} pl] 0.4
lappend loads {*}[dummy xl_d1 $p 8 0.35 1 vdd]

# Servo mirror and output stage, load-bias mirror, step source
set mirrors [dummy xm_d0 $lvt 20 2 1 vdd]
lappend mirrors {*}[units $lvt 20 2 2 {
    {xel_0 {vdd xl vdd} xl} {xer_0 {vdd xr vdd} xl} {xer_1 {vdd xr vdd} xl} {xel_1 {vdd xl vdd} xl}}]
lappend mirrors [list xeo $lvt 20 2 8 {vdd vg vdd vg vdd vg vdd vg vdd} xr] 0.4
lappend mirrors {*}[dummy xm_d1 $lvt 20 2 1 vdd] 1.0
lappend mirrors {*}[units $lvt 10 2 1 {{xbd {bd vdd} bd} {xbm {vdd pl} bd}}] 1.0
lappend mirrors {*}[units $p 8 1 2 {{xisp {sp - vdd} pbias}}]
lappend mirrors {*}[dummy xm_d2 $p 8 1 1 vdd]
set mirrors [lrange $mirrors 0 end-1]

# Replica loads ABBA around their diode
set replica_loads [dummy xlr_d0 $lvt 16 8 1 vdd]
lappend replica_loads {*}[units $lvt 16 8 1 {
    {xlrp_0 {rp vdd} prl} {xlrn_0 {vdd rn} prl} {xld_0 {prl vdd} prl}
    {xld_1 {vdd prl} prl} {xlrn_1 {rn vdd} prl} {xlrp_1 {vdd rp} prl}}]
lappend replica_loads {*}[dummy xlr_d1 $lvt 16 8 1 vdd]

# STACK
# Each row: items, type, up, source-drain channel, gate channel, tap kind and net.
set stack [list \
    {channel servo_g 0.0} \
    [list row $servo nfet 0 servo_sd servo_g p vss] \
    {channel servo_sd 0.0} \
    {channel replica_sd 0.0} \
    [list row $replica nfet 1 replica_sd replica_g p vss] \
    {channel replica_g 0.0} \
    {channel tails_g 0.0} \
    [list row $tails nfet 0 tails_sd tails_g p vss] \
    {channel tails_sd 0.0} \
    {channel pair_g 0.0} \
    [list row $pair nfet 0 pair_sd pair_g p vss] \
    {channel pair_sd 0.0} \
    {channel cascode_g 0.0} \
    [list row $cascodes nfet 0 cascode_sd cascode_g p vss] \
    {channel cascode_sd 0.3} \
    {channel triode_g 0.3} \
    [list row $triode pfet 0 triode_sd triode_g n vcm] \
    {channel triode_sd 0.5} \
    {channel load_sd 0.5} \
    [list row $loads pfet 1 load_sd load_g n vdd] \
    {channel load_g 0.0} \
    {channel mirror_g 0.0} \
    [list row $mirrors pfet 0 mirror_sd mirror_g n vdd] \
    {channel mirror_sd 0.0} \
    {channel replica_load_sd 0.0} \
    [list row $replica_loads pfet 1 replica_load_sd replica_load_g n vdd] \
    {channel replica_load_g 0.0}]

# CHANNELS AND RISERS
# The nets of each channel from the bottom up. The cascode sources sit below the d nets
# and the d nets are kept apart by vss, so that the d risers are short and dp does not
# run beside dn.
set members {
    servo_g {rp rn tn tp nbias}
    servo_sd {vss xl te1 xr te2}
    replica_sd {vss ra tr rb rn rp bd ba pl bc bt br}
    replica_g {gp gn vdd br vcm}
    tails_g {nbias}
    tails_sd {vss tm ts1 ts2 tr bt prl ba sn vg}
    pair_g {bpp bpn}
    pair_sd {vss ma tm mb sa ts1 sb ka ts2 kb}
    cascode_g {bpn vdd bpp cal calb}
    cascode_sd {ma mb sa sb ka kb dp vss dn}
    triode_g {vg}
    triode_sd {vcm dp dn rp rp1 rn rn1 rn2 rp2 rp3 rn3}
    load_sd {vdd dp dn br}
    load_g {pl}
    mirror_g {xl xr bd pbias}
    mirror_sd {vdd xl xr vg bd pl sp}
    replica_load_sd {vdd rp rn prl}
    replica_load_g {prl}
}

# Risers on the east side, in this order from the rows outwards. The d, input and cascode
# source nets rise inside the rows instead, so their tracks end at their own fingers.
set riser_nets {vss vdd vcm br zc xr rp rn rmid sp sn gp gn tp tn pl prl vg xl nbias tr bd ba bt tm ts1 ts2}

# FLOORPLAN
set half 0.0
foreach entry $stack {
    if {[lindex $entry 0] ne "row"} continue
    set items [lindex $entry 1]
    set total 0.0
    foreach item $items {
        if {[llength $item] == 1} {
            set total [expr {$total + $item}]
        } else {
            set total [expr {$total + [width [lindex $item 3] [lindex $item 4]]}]
        }
    }
    set half [expr {max($half, $total / 2.0)}]
}
# x of one source or drain finger in a row centred on x = 0
proc strip_x {items device k} {
    set total 0.0
    foreach item $items {
        if {[llength $item] == 1} {
            set total [expr {$total + $item}]
        } else {
            set total [expr {$total + [width [lindex $item 3] [lindex $item 4]]}]
        }
    }
    set x [expr {-$total / 2.0}]
    foreach item $items {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name type w l nf
        if {$name eq $device} {
            return [expr {$x + 0.145 + $k * ($l + 0.29)}]
        }
        set x [expr {$x + [width $l $nf]}]
    }
    error "no device $device"
}

set riser_x [dict create]
foreach {net device k} {ma xnm2 0 mb xcm2 0 sa xcs1 1 sb xns1 1 ka xkc 0 kb xkd 0} {
    dict set riser_x $net [strip_x $cascodes $device $k]
}
dict set riser_x dp -1.2
dict set riser_x dn 1.2
dict set riser_x bpp 2.6
dict set riser_x bpn -2.6
set xr [expr {$half + 2.0}]
foreach net $riser_nets {
    dict set riser_x $net $xr
    set xr [expr {$xr + 0.8}]
}
set field_end $xr

set level 0.0
set bands {}
set placements {}
foreach entry $stack {
    if {[lindex $entry 0] eq "channel"} {
        lassign $entry kind name pad
        set level [expr {$level + $pad}]
        set nets [expr {[dict exists $members $name] ? [dict get $members $name] : {}}]
        channel $name $nets
        set level [expr {$level + $pad}]
        foreach net $nets {
            if {[dict exists $riser_x $net]} {riser $net [dict get $riser_x $net] $name}
        }
        continue
    }
    lassign $entry kind items type up sd gch tapkind tapnet
    set bottom $level
    if {$up} {
        set edge [expr {$level + 1.2 + [widest $items]}]
        set level [expr {$edge + [gate_side $type]}]
    } else {
        set edge [expr {$level + [gate_side $type]}]
        set level [expr {$edge + [widest $items] + 1.2}]
    }
    lappend placements [list $items $type $up $sd $gch $tapkind $tapnet $edge $bottom $level]
}

# PLACEMENT
foreach placement $placements {
    lassign $placement items type up sd gch tapkind tapnet edge bottom top
    set y [tap_centre $type $edge $up]
    lassign [row $items $edge $up $sd $gch $y] x1 x2
    set x1 [expr {$x1 - 0.3}]
    set x2 [expr {$x2 + 0.3}]
    tap_strip $tapkind $x1 $x2 $y
    tie $tapnet [expr {$x2 - 0.2}] $y

    # A second strip on the far side keeps the tallest devices within latch-up reach. It
    # runs on past the row, so that its tie clears the last finger's drop.
    set sign [expr {$up ? -1 : 1}]
    set y [expr {$edge + $sign * ([widest $items] + 0.6)}]
    tap_strip $tapkind $x1 [expr {$x2 + 1.0}] $y
    tie $tapnet [expr {$x2 + 0.8}] $y
    lappend bands [list $type $tapnet $x1 $x2 $bottom $top]
}

# WELLS
# The vcm well of the triode array ends between triode_sd and load_sd, well clear of the
# vdd well.
set rt_mid [expr {([track triode_sd [lindex [dict get $members triode_sd] end]] + [track load_sd [lindex [dict get $members load_sd] 0]]) / 2.0}]
set wx1 0.0
set wx2 0.0
set wtop 0.0
foreach band $bands {
    lassign $band type net x1 x2 bottom top
    if {$type ne "pfet"} continue
    if {$net eq "vcm"} {
        rect nwell [expr {$x1 - 0.5}] [expr {$bottom - 0.3}] [expr {$x2 + 1.5}] [expr {$rt_mid - 1.0}]
    } else {
        set wx1 [expr {min($wx1, $x1 - 0.5)}]
        set wx2 [expr {max($wx2, $x2 + 1.5)}]
        set wtop [expr {$top + 0.3}]
    }
}
rect nwell $wx1 [expr {$rt_mid + 1.0}] $wx2 $wtop

# D COMMON-MODE RESISTORS
# Placed beside R_T, with the d terminal on top, so that dp and dn reach them by a few um
# of track. The vcm ends share one stub to the vcm riser.
foreach band $bands {
    lassign $band type net x1 x2
    if {$net eq "vcm"} {set xcm [expr {$x2 + 3.5}]}
}
set ycm [expr {[track triode_sd dp] - 0.9 - 1.05 - 8.0}]
set def [generate sky130_fd_pr__res_high_po_0p35 l 16 guard 0]
foreach {name net} {xcmp dp xcmn dn} {
    put $def $name $xcm $ycm
    drop triode_sd $net $xcm [expr {$ycm + 9.05}]
    stub vcm $xcm [expr {$ycm - 9.05}]
    set xcm [expr {$xcm + 2.5}]
}

# POLY RESISTORS
# Bottom terminals drop to a staircase of metal2 lines below the resistors, the leftmost
# lowest, and top terminals rise to one above them, the leftmost highest, so that no
# line crosses another terminal's drop.
set res_base [expr {$level + 0.5}]
set lows {}
set highs {}
set pitch 0.83
set x [expr {-$half}]

# Replica strings, vcm and sensing strings interleaved segment by segment
set string [generate sky130_fd_pr__res_high_po_0p35 l 80 nx 16 guard 0]
foreach {tag start vnet} {p rp rvp n rn rvn} {
    set x0 $x
    set xlast [expr {$x0 + 15 * $pitch}]
    set yres [expr {$res_base + 11.0 + 40.0}]
    set top [expr {$yres + 40.0}]
    set bottom [expr {$yres - 40.0}]
    put $string xstring_$tag [expr {($x0 + $xlast) / 2.0}] $yres
    for {set k 0} {$k < 7} {incr k} {
        if {$k % 2 == 0} {
            set y [expr {$top + 1.6}]
            set yb [expr {$top + 0.5}]
        } else {
            set y [expr {$bottom - 1.6}]
            set yb [expr {$bottom - 0.5}]
        }
        set xa [expr {$x0 + 2 * $k * $pitch}]
        jumper $xa [expr {$xa + 2 * $pitch}] $y
        jumper [expr {$xa + $pitch}] [expr {$xa + 3 * $pitch}] $yb
    }
    rect metal1 [expr {$x0 - 0.125}] [expr {$bottom - 1.15}] [expr {$x0 + $pitch + 0.125}] [expr {$bottom - 0.85}]
    lappend lows [list $start $x0 [expr {$bottom - 1.6}]]
    lappend lows [list vcm [expr {$x0 + 14 * $pitch}] [expr {$bottom - 1.6}]]
    lappend lows [list rmid $xlast [expr {$bottom - 1.6}]]
    set x [expr {$xlast + 3.0}]
}

# Single resistors, bottom net first
foreach {name length low high} {xbr 80 br vcm xrz 10 xr zc} {
    set def [generate sky130_fd_pr__res_high_po_0p35 l $length guard 0]
    set yres [expr {$res_base + 11.0 + $length / 2.0}]
    put $def $name $x $yres
    lappend lows [list $low $x [expr {$yres - $length / 2.0 - 1.05}]]
    lappend highs [list $high $x [expr {$yres + $length / 2.0 + 1.05}]]
    set x [expr {$x + 2.5}]
}

# Step and reference dividers, one column each, bottom resistor first
set x [expr {$x + 1.5}]
set taps {}
foreach column [list \
    [list xrg2 16.4 vcm gp xrg1 69.2 sp] \
    [list xrt2 $ltap vcm tp xrt1 $ltrest sp] \
    [list xrg3 69.2 sn gn xrg4 16.4 vcm] \
    [list xrt3 $ltrest sn tn xrt4 $ltap vcm]] {
    lassign $column lower llow low middle upper lhigh high
    set ylow [expr {$res_base + 11.0 + $llow / 2.0}]
    set yhigh [expr {$ylow + $llow / 2.0 + 5.6 + $lhigh / 2.0}]
    put [generate sky130_fd_pr__res_high_po_1p41 l $llow guard 0] $lower $x $ylow
    put [generate sky130_fd_pr__res_high_po_1p41 l $lhigh guard 0] $upper $x $yhigh
    set ya [expr {$ylow + $llow / 2.0 + 1.05}]
    set yb [expr {$yhigh - $lhigh / 2.0 - 1.05}]
    rect metal1 [expr {$x - 0.3}] $ya [expr {$x + 0.3}] $yb
    lappend taps [list $middle $x [expr {($ya + $yb) / 2.0}]]
    lappend lows [list $low $x [expr {$ylow - $llow / 2.0 - 1.05}]]
    lappend highs [list $high $x [expr {$yhigh + $lhigh / 2.0 + 1.05}]]
    set x [expr {$x + 4.0}]
}
foreach tap $taps {
    lassign $tap net xt yt
    stub $net $xt $yt
}

set k 0
foreach terminal $lows {
    lassign $terminal net xt yt
    set y [expr {$res_base + 0.3 + 0.6 * $k}]
    via1 $xt $yt
    rect metal2 [expr {$xt - 0.15}] $y [expr {$xt + 0.15}] $yt
    set xr [dict get $riser_x $net]
    rect metal2 [expr {$xt - 0.15}] [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    riser_at $net $xr $y
    incr k
}
set ytop 0.0
foreach terminal $highs {
    set ytop [expr {max($ytop, [lindex $terminal 2])}]
}
set k [llength $highs]
foreach terminal $highs {
    lassign $terminal net xt yt
    set y [expr {$ytop + 1.0 + 0.6 * $k}]
    via1 $xt $yt
    rect metal2 [expr {$xt - 0.15}] $yt [expr {$xt + 0.15}] $y
    set xr [dict get $riser_x $net]
    rect metal2 [expr {$xt - 0.15}] [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    riser_at $net $xr $y
    incr k -1
}
set resistors_top [expr {$ytop + 1.6 + 0.6 * [llength $highs]}]

# MIM CAPACITORS
# One column beside the dividers. Each bottom plate leaves in metal4 from the generator's
# contact strip, and each top plate from above the capacitor, both east to their risers.
set xcolumn [expr {$x + 1.0}]
set level [expr {$res_base + 10.0}]
foreach {name size top bottom} {xcc 30 vg zc xcp 30 pl vdd} {
    set def [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set xc [expr {$xcolumn + $size / 2.0 + 1.0}]
    set yc [expr {$level + 1.0 + $size / 2.0}]
    put $def $name $xc $yc
    set edge [expr {$xc + $size / 2.0 + 0.93}]
    set xb [dict get $riser_x $bottom]
    rect metal4 [expr {$edge - 0.42}] [expr {$yc - 0.25}] $xb [expr {$yc + 0.25}]
    via3 $xb $yc
    riser_end $bottom $xb $yc
    set xplate [expr {$xc - 0.73}]
    set yline [expr {$yc + $size / 2.0 + 1.2}]
    set xt [dict get $riser_x $top]
    rect metal4 [expr {$xplate - 0.25}] [expr {$yc + $size / 2.0 - 0.6}] [expr {$xplate + 0.25}] $yline
    rect metal4 [expr {$xplate - 0.25}] [expr {$yline - 0.25}] $xt [expr {$yline + 0.25}]
    via3 $xt $yline
    riser_end $top $xt $yline
    set level [expr {$yline + 1.0}]
}

draw_tracks
draw_risers

# PORTS
foreach net {vdd vss bpp bpn dp dn vcm nbias} {
    set xr [dict get $riser_x $net]
    set ys [lsort -real [dict get $risers $net/$xr]]
    port_label $net metal3 $xr [lindex $ys 0]
}
foreach {net channel} {cal cascode_g calb cascode_g pbias mirror_g} {
    set xs [lindex [dict get $tracks $channel/$net] 1]
    port_label $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [track $channel $net]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/shadow.gds
quit -noprompt
