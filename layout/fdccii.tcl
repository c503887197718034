source layout/draw.tcl
source layout/rows.tcl
load fdccii -force
drc off

# SUPPLY TIES
proc tie {net x y rails} {
    mcon $x $y
    via1 $x $y
    foreach rail $rails {
        rect metal2 $x [expr {$y - 0.15}] $rail [expr {$y + 0.15}]
        riser_at $net $rail $y
    }
}

# DEVICE ROWS
# Input pairs: each pair is two unit devices a side in ABBA order, the d pair three such
# groups, then the cross-quad on d, all in one row with dummies at the ends.
set pairs {
    1  y1p y1n fa fb t1
    2  y2p y2n fb fa t2
    3a y3p y3n fb fa t3a
    3b y3p y3n fb fa t3b
    4  y4p y4n fa fb t4
    f  xp  xn  fb fa tf
}
set nlvt nfet_01v8_lvt
set inputs [list [list xin_d0 $nlvt 1 1 1 {vss vss} dummy] 0.4]
foreach {pair gp gn dp dn tail} $pairs {
    set groups [expr {$pair eq "4" ? 3 : 1}]
    for {set group 0} {$group < $groups} {incr group} {
        set a [expr {2 * $group}]
        set b [expr {2 * $group + 1}]
        lappend inputs [list xm${pair}p_$a $nlvt 1 1 1 [list $dp $tail] $gp] 0.4
        lappend inputs [list xm${pair}n_$a $nlvt 1 1 1 [list $dn $tail] $gn] 0.4
        lappend inputs [list xm${pair}n_$b $nlvt 1 1 1 [list $tail $dn] $gn] 0.4
        lappend inputs [list xm${pair}p_$b $nlvt 1 1 1 [list $tail $dp] $gp] 0.4
    }
}
lappend inputs [list xb4a $nlvt 1 1 1 {fa t4b} y4p] 0.4
lappend inputs [list xb4c $nlvt 1 1 1 {fb t4b} y4p] 0.4
lappend inputs [list xb4d $nlvt 1 1 1 {t4b fb} y4n] 0.4
lappend inputs [list xb4b $nlvt 1 1 1 {t4b fa} y4n] 0.4
lappend inputs [list xin_d1 $nlvt 1 1 1 {vss vss} dummy]

# Tails in one mirrored sequence, so that all six share a centroid. Each tail is two
# fingers at the nbias master's width. The d pair's single finger and the cross-quad's take
# the two centre places.
set tails [list [list xtail_d0 nfet_01v8 4 1 1 {vss vss} dummy] 0.4]
set order {t1 t2 t3a t3b tf}
foreach tail $order {
    lappend tails [list x${tail}_0 nfet_01v8 4 1 1 [list vss $tail] nbias] 0.4
}
lappend tails [list xt4 nfet_01v8 4 1 1 {vss t4} nbias] 0.4
lappend tails [list xt4b nfet_01v8 4 1 1 {t4b vss} nbias] 0.4
foreach tail [lreverse $order] {
    lappend tails [list x${tail}_1 nfet_01v8 4 1 1 [list $tail vss] nbias] 0.4
}
lappend tails [list xtail_d1 nfet_01v8 4 1 1 {vss vss} dummy]

set sinks [list \
    {xsink_d0 nfet_01v8 4 1 2 {vss vss vss} dummy} 0.4 \
    {xvcs nfet_01v8 4 1 1 {vss vcasc} nbias} 0.4 \
    {xba_0 nfet_01v8 4 1 2 {vss oa vss} nbias} 0.4 \
    {xbb_0 nfet_01v8 4 1 2 {vss ob vss} nbias} 0.4 \
    {xfm nfet_01v8 4 1 2 {vss fm vss} nbias} 0.4 \
    {xbb_1 nfet_01v8 4 1 2 {vss ob vss} nbias} 0.4 \
    {xba_1 nfet_01v8 4 1 2 {vss oa vss} nbias} 0.4 \
    {xsink_d1 nfet_01v8 4 1 2 {vss vss vss} dummy}]

# Cascodes between the two halves of the slow cmfb shares. Shares and folding sources
# turn their vdd fingers towards each other, so that no fa finger faces an fb finger.
set plvt pfet_01v8_lvt
set shares {}
foreach half {0 1} {
    lappend shares [list xcsa_${half}0 $plvt 8 1 1 {fa vdd} ctrlslow] 0.4 \
        [list xcsb_${half}0 $plvt 8 1 1 {vdd fb} ctrlslow] 0.4 \
        [list xcsb_${half}1 $plvt 8 1 1 {fb vdd} ctrlslow] 0.4 \
        [list xcsa_${half}1 $plvt 8 1 1 {vdd fa} ctrlslow]
}
set cascodes [list \
    [list xcas_d0 $plvt 8 1 1 {vdd vdd} dummy] 0.4 \
    {*}[lrange $shares 0 6] 0.4 \
    [list xca $plvt 8 1 1 {vdd fa} ctrl] 1.0 \
    [list xcas_d1 $plvt 4 0.35 2 {vdd vdd vdd} dummy] 0.4 \
    [list xka_0 $plvt 4 0.35 2 {fa oa fa} vcasc] 0.4 \
    [list xkb_0 $plvt 4 0.35 2 {fb ob fb} vcasc] 0.4 \
    [list xfmc $plvt 4 0.35 2 {fmx fm fmx} vcasc] 0.4 \
    [list xkb_1 $plvt 4 0.35 2 {fb ob fb} vcasc] 0.4 \
    [list xka_1 $plvt 4 0.35 2 {fa oa fa} vcasc] 0.4 \
    [list xcas_d2 $plvt 4 0.35 2 {vdd vdd vdd} dummy] 1.0 \
    [list xcb $plvt 8 1 1 {fb vdd} ctrl] 0.4 \
    {*}[lrange $shares 7 end] 0.4 \
    [list xcas_d3 $plvt 8 1 1 {vdd vdd} dummy]]

# Folding sources ABBA around their master, all at one finger width
set fold 5
set sources [list [list xvc $plvt 5 2 1 {vdd vcasc} vcasc] 1.0 \
    [list xsrc_d0 $plvt $fold 0.5 1 {vdd vdd} dummy] 0.4]
set copies {a 0 b 0 b 1 a 1 a 2 b 2 b 3 a 3 - - a 4 b 4 b 5 a 5 a 6 b 6 b 7 a 7}
set k 0
foreach {side index} $copies {
    if {$side eq "-"} {
        lappend sources [list xfmd $plvt $fold 0.5 2 {vdd fmx vdd} fm] 0.4
        continue
    }
    # Neighbours face each other with vdd or with fingers of one side, never fa against fb.
    set strips [expr {$k % 2 ? [list vdd f$side] : [list f$side vdd]}]
    lappend sources [list xs${side}_$index $plvt $fold 0.5 1 $strips fm] 0.4
    incr k
}
lappend sources [list xsrc_d1 $plvt $fold 0.5 1 {vdd vdd} dummy]

set pbias_row [list \
    {xbias_d0 pfet_01v8 8 1 1 {vdd vdd} dummy} 0.4 \
    {xzsn pfet_01v8 8 1 1 {vdd zn} pbias} 0.4 \
    {xin pfet_01v8 8 1 6 {vdd xn vdd xn vdd xn vdd} pbias} 1.0 \
    {xip pfet_01v8 8 1 6 {vdd xp vdd xp vdd xp vdd} pbias} 0.4 \
    {xzsp pfet_01v8 8 1 1 {zp vdd} pbias} 0.4 \
    {xbias_d1 pfet_01v8 8 1 1 {vdd vdd} dummy}]

# Output followers, each in a well of its own on its source, with the z mirrors outside
set well_gap 3.0
set outputs [list \
    {xzmn nfet_01v8 4 0.5 1 {zn vss} dn} 0.4 \
    {xdn nfet_01v8 4 0.5 6 {vss dn vss dn vss dn vss} dn} $well_gap \
    {xfn pfet_01v8_lvt 5 0.35 4 {xn dn xn dn xn} oa} 3.6 \
    {xfp pfet_01v8_lvt 5 0.35 4 {xp dp xp dp xp} ob} $well_gap \
    {xdp nfet_01v8 4 0.5 6 {vss dp vss dp vss dp vss} dp} 0.4 \
    {xzmp nfet_01v8 4 0.5 1 {vss zp} dp}]

# FLOORPLAN
# The stack from the bottom: input pairs, tails, sinks, then the n-well with cascodes,
# folding sources and pbias sources, then the followers and the resistor.
set half [expr {([width 1 1] * 38 + 0.4 * 37) / 2.0}]
set vss_rails [list [expr {-$half - 0.8}] [expr {$half + 0.8}]]
set vdd_rails [list [expr {-$half - 1.5}] [expr {$half + 1.5}]]

set level 0.0
channel inputs_g {xn y1p y1n y2p y2n y3p y3n y4p y4n xp}
set edge_inputs [expr {$level + [gate_side nfet]}]
set level [expr {$edge_inputs + [widest $inputs] + 0.5}]
channel inputs_sd {fa t1 t2 t3a vss t3b t4 t4b tf fb}
channel tails_sd {t1 t2 t3a t3b t4 t4b tf vss}
set edge_tails [expr {$level + 0.5 + [widest $tails]}]
set level [expr {$edge_tails + [gate_side nfet]}]
channel nbias {nbias}
set edge_sinks [expr {$level + [gate_side nfet]}]
set level [expr {$edge_sinks + [widest $sinks] + 0.5}]
channel sinks_sd {oa fm vss vcasc ob}
set well_bottom [expr {$level + 0.5}]
set level [expr {$level + 0.5}]
channel cascodes_g {vcasc ctrl ctrlslow}
set edge_cascodes [expr {$level + [gate_side pfet]}]
set level [expr {$edge_cascodes + [widest $cascodes] + 0.5}]
channel cascodes_sd {fa oa fm vdd fmx ob fb}
channel sources_sd {fa fmx vdd vcasc fb}
set edge_sources [expr {$level + 0.5 + [widest $sources]}]
set level [expr {$edge_sources + [gate_side pfet]}]
channel bias_g {fm vcasc pbias}
set edge_bias [expr {$level + [gate_side pfet]}]
set level [expr {$edge_bias + [widest $pbias_row] + 0.5}]
set well_top $level
channel bias_sd {xn zn vdd zp xp}
channel outputs_sd {xn dn zn vss zp dp xp}
set edge_outputs [expr {$level + 0.5 + [widest $outputs]}]
set level [expr {$edge_outputs + [gate_side pfet]}]
channel outputs_g {oa dn xn vss xp dp ob ctrl ctrlslow}

# PLACEMENT
foreach {items edge up sd gch kind} [list \
    $inputs $edge_inputs 0 inputs_sd inputs_g p \
    $tails $edge_tails 1 tails_sd nbias p \
    $sinks $edge_sinks 0 sinks_sd nbias p \
    $cascodes $edge_cascodes 0 cascodes_sd cascodes_g n \
    $sources $edge_sources 1 sources_sd bias_g n \
    $pbias_row $edge_bias 0 bias_sd bias_g n] {
    set type [expr {$kind eq "p" ? "nfet" : "pfet"}]
    set y [tap_centre $type $edge $up]
    lassign [row $items $edge $up $sd $gch $y] x1 x2
    set x1 [expr {$x1 - 0.3}]
    set x2 [expr {$x2 + 0.3}]
    tap_strip $kind $x1 $x2 $y
    if {$kind eq "p"} {
        tie vss [expr {$x1 + 0.2}] $y [lrange $vss_rails 0 0]
        tie vss [expr {$x2 - 0.2}] $y [lrange $vss_rails 1 1]
    } else {
        tie vdd [expr {$x1 + 0.2}] $y [lrange $vdd_rails 0 0]
        tie vdd [expr {$x2 - 0.2}] $y [lrange $vdd_rails 1 1]
    }
}
rect nwell [expr {-$half - 0.2}] $well_bottom [expr {$half + 0.2}] $well_top

# Followers and z mirrors, with taps split between the substrate and the two wells
set y [tap_centre pfet $edge_outputs 1]
lassign [row $outputs $edge_outputs 1 outputs_sd outputs_g $y] x1 x2
set z [width 0.5 1]
set d [width 0.5 6]
set f [width 0.35 4]
set left_well [expr {$x1 + $z + 0.4 + $d + $well_gap - 0.9}]
set right_well [expr {-$left_well}]
tap_strip p [expr {$x1 - 0.3}] [expr {$left_well - 0.5}] $y
tap_strip p [expr {$right_well + 0.5}] [expr {$x2 + 0.3}] $y
tie vss [expr {$x1 - 0.1}] $y [lrange $vss_rails 0 0]
tie vss [expr {$x2 + 0.1}] $y [lrange $vss_rails 1 1]
foreach {net sign} {xn -1 xp 1} {
    set outer [expr {-$sign * $left_well}]
    set inner [expr {$outer - $sign * ($f + 1.8)}]
    rect nwell $outer [expr {$edge_outputs - [widest $outputs] - 0.4}] $inner [expr {$y + 0.45}]
    set a [expr {min($outer, $inner) + 0.3}]
    set b [expr {max($outer, $inner) - 0.3}]
    tap_strip n $a $b $y
    set x [expr {$sign > 0 ? $a + 0.2 : $b - 0.2}]
    mcon $x $y
    drop outputs_g $net $x $y
}

# FEEDBACK RESISTOR
# 1 MOhm in one snake of 50 segments of 20 um. Both terminals are at the bottom of the
# outer segments (x = +-20.335 um from the centre), and the guard ring's sides are tied to
# the vss rails.
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 20
dict set p nx 50
dict set p snake 1
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 scratch {*}$p
select cell scratch
set def [instance list celldef scratch]
delete
set res_y [expr {$level + 0.5 + 10.8}]
getcell $def child 0 0 parent 0um [um $res_y]
identify xrslow
foreach {net x} {ctrl -20.335 ctrlslow 20.335} {
    mcon $x [expr {$res_y - 9.0}]
    drop outputs_g $net $x [expr {$res_y - 9.0}]
}
foreach rail $vss_rails sign {-1 1} {
    set x [expr {$sign * 21.075}]
    mcon $x $res_y
    via1 $x $res_y
    rect metal2 $x [expr {$res_y - 0.15}] $rail [expr {$res_y + 0.15}]
    riser_at vss $rail $res_y
}

# COMPENSATION
# The 2.5x2.5 um MIM capacitor hangs on the ob riser over the folding sources, clear of the
# riser's vias. Its top plate reaches the oa riser in metal4, because no other metal3 may
# come within 1.34 um of it.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 2.5
dict set p l 2.5
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch {*}$p
select cell scratch
set def [instance list celldef scratch]
delete
set cap_x 9.93  ;# bottom plate overlaps the ob riser
set cap_y [expr {$edge_sources - 5.0}]
getcell $def child 0 0 parent [um $cap_x] [um $cap_y]
identify xcomp
rect metal4 [expr {$cap_x - 1.3}] [expr {$cap_y - 0.3}] -8.0 [expr {$cap_y + 0.3}]
via3 -8.0 $cap_y
riser_end oa -8.0 $cap_y

# RISERS
foreach rail $vss_rails {
    riser vss $rail inputs_sd tails_sd sinks_sd outputs_sd outputs_g
}
foreach rail $vdd_rails {
    riser vdd $rail cascodes_sd sources_sd bias_sd
}
# A vss riser on the centre line shields the two halves from each other.
riser vss 0.0 inputs_sd tails_sd sinks_sd outputs_sd outputs_g
foreach {net x channels} {
    xn   -1.0 {inputs_g bias_sd outputs_sd outputs_g}
    fm   -2.0 {sinks_sd cascodes_sd bias_g}
    fa   -3.0 {inputs_sd cascodes_sd sources_sd}
    ctrl -4.0 {cascodes_g outputs_g}
    dn   -5.0 {outputs_sd outputs_g}
    zn   -6.0 {bias_sd outputs_sd}
    fmx  -7.0 {cascodes_sd sources_sd}
    oa   -8.0 {sinks_sd cascodes_sd outputs_g}
    xp    1.0 {inputs_g bias_sd outputs_sd outputs_g}
    vcasc 2.0 {sinks_sd cascodes_g sources_sd bias_g}
    fb    3.0 {inputs_sd cascodes_sd sources_sd}
    ctrlslow 4.0 {cascodes_g outputs_g}
    dp    5.0 {outputs_sd outputs_g}
    zp    6.0 {bias_sd outputs_sd}
    ob    8.0 {sinks_sd cascodes_sd outputs_g}
} {
    riser $net $x {*}$channels
}

# Each tail rises between the middle units of its pair.
set unit_pitch [expr {[width 1 1] + 0.4}]
set start 0
foreach {pair gp gn dp dn tail} $pairs {
    set units [expr {$pair eq "4" ? 12 : 4}]
    set x [expr {-$half + $unit_pitch + ($start + $units / 2.0) * $unit_pitch - 0.2}]
    riser $tail $x inputs_sd tails_sd
    incr start $units
}
riser t4b [expr {-$half + $unit_pitch + ($start + 2.0) * $unit_pitch - 0.2}] inputs_sd tails_sd

draw_tracks
draw_risers

# PORTS
foreach net {y1p y1n y2p y2n y3p y3n y4p y4n} {
    set xs [lindex [dict get $tracks inputs_g/$net] 1]
    port_label $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [track inputs_g $net]
}
foreach {net channel} {xp inputs_g xn inputs_g zp bias_sd zn bias_sd nbias nbias pbias bias_g ctrl cascodes_g} {
    set xs [lindex [dict get $tracks $channel/$net] 1]
    port_label $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [track $channel $net]
}
port_label vss metal3 [lindex $vss_rails 0] [track inputs_sd vss]
port_label vdd metal3 [lindex $vdd_rails 0] [track cascodes_sd vdd]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/fdccii.gds
quit -noprompt
