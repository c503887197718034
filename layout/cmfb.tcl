source layout/draw.tcl

# VARIANTS

# One cmfb variant: each sensing resistor as segments of the given length in series.
proc draw {cell segments length cap} {
    global riser reach

    # SENSING RESISTORS
    # The two resistors alternate segment by segment, A on even and B on odd positions,
    # and each runs as a serpentine of metal2 jumpers from its sense input to mid.
    set pitch 0.83
    set count [expr {2 * $segments}]
    set x0 1.0
    set xlast [expr {$x0 + ($count - 1) * $pitch}]
    set yres [expr {$length / 2.0 + 2.4}]
    set top [expr {$yres + $length / 2.0}]
    set bottom [expr {$yres - $length / 2.0}]

    set xamp [expr {$xlast + 4.0}]
    set centre [expr {$xamp + 7.25}]
    set xright [expr {$xamp + 14.2}]
    set riser [dict create]
    set xr [expr {$xright + 1.4}]
    foreach net {vss vdd src dsense ctrl mid sensep sensen} {
        dict set riser $net $xr
        set xr [expr {$xr + 0.8}]
    }
    set reach [dict create]

    set sensing [generate sky130_fd_pr__res_high_po_0p35 l $length nx $count guard 0]
    put $sensing sensing [expr {($x0 + $xlast) / 2.0}] $yres
    for {set k 0} {$k < $segments - 1} {incr k} {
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

    # Free ends at the bottom, carried down to a channel under the block.
    set yend [expr {$bottom - 1.6}]
    rect m1 [expr {$xlast - $pitch - 0.125}] [expr {$bottom - 1.15}] [expr {$xlast + 0.125}] [expr {$bottom - 0.85}]
    foreach {net x ychannel} [list sensep $x0 -2.2 sensen [expr {$x0 + $pitch}] -1.6 mid $xlast -1.0] {
        via1 $x $yend
        rect m2 [expr {$x - 0.15}] [expr {$ychannel - 0.15}] [expr {$x + 0.15}] $yend
        bus_track $net $ychannel [expr {$x - 0.15}] $x
    }

    # ERROR AMPLIFIER
    set tail [generate sky130_fd_pr__nfet_01v8 w 4 l 1 guard 0]
    set pair [generate sky130_fd_pr__nfet_01v8_lvt w 2 l 1 guard 0]
    set diode [generate sky130_fd_pr__pfet_01v8_lvt w 8 l 1 guard 0]

    set y 3.5
    unit_row $tail {{tail_dummy0 vss vss vss} {tail src tail vss} {tail_dummy1 vss vss vss}} \
        [expr {$centre - 2.3}] $y 2.3 1.0 4.0 0.275 top \
        [dict create vss [expr {$y - 1.0}] src [expr {$y + 1.0}]] [dict create tail 6.4]

    set y 10.0
    unit_row $pair {
        {pair_dummy0 vss vss vss} {sense0 dsense mid src} {reference0 ctrl vcm src}
        {reference1 ctrl vcm src} {sense1 dsense mid src} {pair_dummy1 vss vss vss}
    } [expr {$centre - 2.5 * 2.3}] $y 2.3 1.0 2.0 0.275 top \
        [dict create vss [expr {$y - 0.75}] src [expr {$y - 0.25}] dsense [expr {$y + 0.25}] ctrl [expr {$y + 0.75}]] \
        [dict create mid 11.9 vcm 12.5]

    # Diode units keep the 8 um width of the ota's ctrl loads, which keeps the mirror ratio
    # exact, since the models differ with width.
    set y 19.5
    unit_row $diode {
        {diode_dummy0 vdd vdd vdd} {sense_diode0 dsense dsense vdd} {ctrl_diode0 ctrl ctrl vdd}
        {ctrl_diode1 ctrl ctrl vdd} {sense_diode1 dsense dsense vdd} {diode_dummy1 vdd vdd vdd}
    } [expr {$centre - 2.5 * 2.3}] $y 2.3 1.0 8.0 0.32 bottom \
        [dict create vdd [expr {$y - 2.0}] dsense $y ctrl [expr {$y + 2.0}]] \
        [dict create ctrl 14.0 dsense 14.6]
    rect nwell $xamp 14.5 [expr {$xright + 0.3}] 25.2

    tap_track p vss [expr {$xamp + 0.3}] $xright 0.0
    tap_track p vss [expr {$xamp + 0.3}] $xright 7.5
    tap_track n vdd [expr {$xamp + 0.3}] $xright 24.6

    # BYPASS CAPACITORS
    # Bottom plates join in metal3 and reach the mid riser directly. The top plates are
    # fed in metal4 from above, sensen on the lower line.
    set bypass [generate sky130_fd_pr__cap_mim_m3_1 w $cap l $cap]
    set half_width [expr {$cap / 2.0 + 0.93}]
    set ycap [expr {26.4 + $cap / 2.0}]
    set xa [expr {$centre - ($cap + 3.06) / 2.0}]
    set xb [expr {$centre + ($cap + 3.06) / 2.0}]
    put $bypass bypass_p $xa $ycap
    put $bypass bypass_n $xb $ycap
    rect m3 [expr {$xa + $half_width - 0.1}] [expr {$ycap - 0.5}] [expr {$xb - $half_width + 0.1}] [expr {$ycap + 0.5}]
    set xmid [dict get $riser mid]
    rect m3 [expr {$xb + $half_width - 0.1}] [expr {$ycap - 0.3}] [expr {$xmid + 0.2}] [expr {$ycap + 0.3}]
    dict lappend reach mid $ycap

    set plate_top [expr {$ycap + $cap / 2.0 - 0.195}]
    set ylow [expr {$ycap + $cap / 2.0 + 1.1}]
    foreach {net xcap yline} [list sensen $xb $ylow sensep $xa [expr {$ylow + 1.0}]] {
        set xplate [expr {$xcap - 0.73}]
        set xnet [dict get $riser $net]
        via3 $xnet $yline
        dict lappend reach $net $yline
        rect m4 [expr {$xplate - 0.25}] [expr {$yline - 0.25}] [expr {$xnet + 0.2}] [expr {$yline + 0.25}]
        rect m4 [expr {$xplate - 0.25}] [expr {$plate_top - 0.4}] [expr {$xplate + 0.25}] $yline
    }

    # RISERS
    dict for {net xr} $riser {
        set ys [lsort -real [dict get $reach $net]]
        rect m3 [expr {$xr - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xr + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }

    # PORTS
    foreach net {vdd vss ctrl sensep sensen} {
        port_label $net metal3 [dict get $riser $net] [lindex [lsort -real [dict get $reach $net]] end]
    }
    set xlabel [expr {$centre - 2.5 * 2.3 - 0.645}]
    port_label vcm metal2 $xlabel 12.5
    port_label tail metal2 [expr {$centre - 2.3}] 6.4

    select top cell
    gds write build/layout/$cell.gds
}

# CELLS

file mkdir build/layout
cellname rename (UNNAMED) cmfb
load cmfb
draw cmfb 20 50 4

load cmfb_hp
draw cmfb_hp 4 25 2

quit -noprompt
