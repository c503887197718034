source layout/draw.tcl

file mkdir build/layout
cellname rename (UNNAMED) capacitors
units internal

# HELPERS

# A MIM unit with its bottom-plate m3 at (x, y). The generator adds the bottom-plate
# contact strip on m4 to the east, so the unit is w + 1.86 wide and l + 0.4 tall.
set mim [dict create]
proc unit {name w l x y} {
    global mim
    if {![dict exists $mim $w/$l]} {
        dict set mim $w/$l [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    }
    put [dict get $mim $w/$l] $name [expr {$x + ($w + 1.86) / 2.0}] [expr {$y + ($l + 0.4) / 2.0}]
}

# Top plate and bottom-plate strip joined on m4, for a dummy on vss
proc tie {w l x y} {
    set ym [expr {$y + ($l + 0.4) / 2.0}]
    rect m4 [expr {$x + $w + 0.005}] [expr {$ym - 0.5}] [expr {$x + $w + 1.36}] [expr {$ym + 0.5}]
}

# ARRAY PLAN
# Rows from the bottom. Every row and column holds each capacitor once, and the pattern is
# its own mirror about the horizontal axis with bpp and bpn (lpp and lpn) exchanged.
# bpp and lpn rise to buses above the array, bpn and lpp fall to buses below. The lane
# order of each column balances the coupling of bpp to lpp against that to lpn (and of
# bpn likewise), so the coupling between the two integrators is nearly all common mode.
set pitch_x 14.0
set pitch_y 12.6
set plan {
    {bpn bpp lpn lpp}
    {lpp lpn bpn bpp}
    {lpn lpp bpp bpn}
    {bpp bpn lpp lpn}
}
set lanes {
    {lpn bpn bpp lpp}
    {bpn lpn lpp bpp}
    {lpp bpp bpn lpn}
    {bpn lpn lpp bpp}
}
set offsets {-4.8 -1.6 1.6 4.8}
array set rising {bpp 1 lpn 1 lpp 0 bpn 0}

# Bus centres, mirrored about the array's centre line. A vss shield separates the two
# buses on each side, because their coupling would otherwise be differential.
set array_top 54.8
set array_bottom -5.6
set mirror [expr {$array_top + $array_bottom}]
array set bus_y [list lpn 57.1 bpp 61.7]
set bus_y(lpp) [expr {$mirror - $bus_y(lpn)}]
set bus_y(bpn) [expr {$mirror - $bus_y(bpp)}]
set shield_y 59.4
set bus_left 0.0
set bus_right 53.4

# ACTIVE UNITS
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set net [lindex $plan $row $column]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        unit x${net}_${row}_$column 11 11 $x $y
    }
}

# DUMMY RING
# Narrow units keep the capm edge pattern of the inner units at the array's boundary.
# Both plates are on vss, so LVS drops them.
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $pitch_y}]
    foreach x {-7.0 56.0} side {west east} {
        unit xdummy_${side}_$row 4 11 $x $y
        tie 4 11 $x $y
    }
}
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $pitch_x}]
    foreach y [list $array_bottom 50.4] side {south north} {
        unit xdummy_${side}_$column 11 4 $x $y
        tie 11 4 $x $y
    }
}
foreach x {-7.0 56.0} {
    foreach y [list $array_bottom 50.4] {
        set name xdummy_corner_[expr {$x < 0 ? "w" : "e"}][expr {$y < 0 ? "s" : "n"}]
        unit $name 4 4 $x $y
        tie 4 4 $x $y
    }
}

# Bottom plates, one vss sheet under the whole array
rect m3 -9.5 $array_bottom 64.36 $array_top

# TOP PLATE ROUTING
# Each unit reaches its lane through an m4 tab and a via4 in the gap above or below it,
# never over the plate, because Magic does not stack via4 on the MIM contact.
foreach net {bpp bpn lpp lpn} {
    rect m4 $bus_left [expr {$bus_y($net) - 0.8}] $bus_right [expr {$bus_y($net) + 0.8}]
}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set net [lindex $plan $row $column]
        set offset [lindex $offsets [lsearch [lindex $lanes $column] $net]]
        set x [expr {$column * $pitch_x + 5.7 + $offset}]
        set capm_bottom [expr {$row * $pitch_y + 0.2}]
        set capm_top [expr {$capm_bottom + 11.0}]
        if {$rising($net)} {
            set y [expr {$capm_top + 0.59}]
            rect m4 [expr {$x - 0.59}] [expr {$capm_top - 0.195}] [expr {$x + 0.59}] $capm_top
            rect m5 [expr {$x - 0.8}] [expr {$y - 0.71}] [expr {$x + 0.8}] [expr {$bus_y($net) + 0.71}]
        } else {
            set y [expr {$capm_bottom - 0.59}]
            rect m4 [expr {$x - 0.59}] $capm_bottom [expr {$x + 0.59}] [expr {$capm_bottom + 0.195}]
            rect m5 [expr {$x - 0.8}] [expr {$bus_y($net) - 0.71}] [expr {$x + 0.8}] [expr {$y + 0.71}]
        }
        via4 $x $y
        via4 $x $bus_y($net)
    }
}

# KICK AND ITS DUMMY
# Mirrored about the array's centre line, each on its own bus by a short m4 stub
set kick_x 25.2
set kick_y 64.0
set dummy_y [expr {$mirror - $kick_y - 3.0}]
set rail_y [expr {$mirror - 69.0}]
unit xkick 2.6 2.6 $kick_x $kick_y
unit xkdummy 2.6 2.6 $kick_x $dummy_y
rect m4 26.2 [expr {$bus_y(bpp) + 0.7}] 27.2 [expr {$kick_y + 0.395}]
rect m4 26.2 [expr {$dummy_y + 2.605}] 27.2 [expr {$bus_y(bpn) - 0.7}]
rect m4 29.16 [expr {$kick_y + 2.9}] 29.64 69.0
rect m4 29.16 [expr {$rail_y - 0.1}] 29.64 [expr {$dummy_y + 0.1}]

# VSS
# The sheet under the array continues up and down its sides to the shields and the rail.
foreach x {-9.5 62.36} {
    rect m3 $x [expr {$rail_y - 1.0}] [expr {$x + 2.0}] [expr {$shield_y + 1.0}]
}
foreach y [list [expr {$rail_y - 0.5}] [expr {$mirror - $shield_y}] $shield_y] {
    rect m4 -9.5 [expr {$y - 0.5}] 64.36 [expr {$y + 0.5}]
    foreach x {-9.5 62.36} {
        rect via3 [expr {$x + 0.2}] [expr {$y - 0.4}] [expr {$x + 1.8}] [expr {$y + 0.4}]
    }
}

# Substrate tap under the rail
set y1 [expr {$rail_y - 0.9}]
set y2 [expr {$rail_y - 0.1}]
foreach layer {psd li m1 m2 m3} {
    rect $layer -6.5 $y1 -3.5 $y2
}
foreach contact {psc mcon via1 via2 via3} {
    rect $contact -6.3 [expr {$y1 + 0.2}] -3.7 [expr {$y2 - 0.2}]
}

# PORTS
set index 0
foreach {name x1 y1 x2 y2} [list \
        vss 10.0 [expr {$rail_y - 1.0}] 12.0 $rail_y \
        bpp 1.0 [expr {$bus_y(bpp) - 0.8}] 3.0 [expr {$bus_y(bpp) + 0.8}] \
        bpn 1.0 [expr {$bus_y(bpn) - 0.8}] 3.0 [expr {$bus_y(bpn) + 0.8}] \
        lpp 1.0 [expr {$bus_y(lpp) - 0.8}] 3.0 [expr {$bus_y(lpp) + 0.8}] \
        lpn 1.0 [expr {$bus_y(lpn) - 0.8}] 3.0 [expr {$bus_y(lpn) + 0.8}] \
        kick 29.16 68.0 29.64 69.0] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m4
    port make [incr index]
}

select top cell
gds write build/layout/capacitors.gds
quit -noprompt
