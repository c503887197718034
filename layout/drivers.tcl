source layout/draw.tcl

cellname rename (UNNAMED) drivers
load drivers
drc off

# ROW
# One row of kit cells on their own rails, a tap cell before every group of three and at the
# end. Each entry is {instance cell input output}.
set items {
    tap
    {xdrv0 buf_2 c0 b0} {xdrv1 buf_2 c1 b1} {xdrv2 buf_2 c2 b2}
    tap
    {xdrv3 buf_2 c3 b3} {xdrv4 buf_2 c4 b4} {xdrv5 buf_2 c5 b5}
    tap
    {xdrv6 buf_2 c6 b6} {xdrvkick buf_2 kick kickd} {xdrvosc buf_2 osca osc}
    tap
    {xdrvcal buf_2 cal cald} {xdrvcalb inv_2 cal calb}
    tap
}

# Pin centres on li1 from the kit's LEF, and cell widths
set width [dict create buf_2 1.84 inv_2 1.38 tap 0.46]
set pin_in [dict create buf_2 {0.26 1.17} inv_2 {0.27 1.2}]
set pin_out [dict create buf_2 {1.19 2.0} inv_2 {0.69 2.0}]

# Inputs leave below the row and outputs above it, in metal2 over the rails.
set y_in -0.9
set y_out 3.6

set x 0.0
set taps 0
set stubs [dict create]
foreach item $items {
    if {$item eq "tap"} {
        put sky130_fd_sc_hd__tapvpwrvgnd_1 xtap$taps $x 0
        incr taps
        set x [expr {$x + [dict get $width tap]}]
        continue
    }
    lassign $item name cell in out
    put sky130_fd_sc_hd__$cell $name $x 0

    lassign [dict get $pin_in $cell] dx dy
    set xp [expr {$x + $dx}]
    mcon $xp $dy
    via1 $xp $dy
    wire metal2 $xp $y_in $xp $dy 0.3
    dict lappend stubs $in $xp

    lassign [dict get $pin_out $cell] dx dy
    set xp [expr {$x + $dx}]
    mcon $xp $dy
    via1 $xp $dy
    wire metal2 $xp $dy $xp $y_out 0.3
    port_label $out metal2 $xp [expr {$y_out - 0.15}]

    set x [expr {$x + [dict get $width $cell]}]
}
set right $x

# INPUT PORTS
# cal feeds two cells, so its two stubs are joined along the bottom.
dict for {net xs} $stubs {
    set xs [lsort -real $xs]
    if {[llength $xs] > 1} {
        wire metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y_in + 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y_in + 0.15}] 0.3
    }
    port_label $net metal2 [lindex $xs 0] [expr {$y_in + 0.15}]
}

# SUPPLY PORTS
port_label vss metal1 0.23 0
port_label vdd metal1 0.23 2.72

select top cell
file mkdir build/layout
gds write build/layout/drivers.gds
quit -noprompt
