source layout/draw.tcl

# CELL

cellname rename (UNNAMED) ota
load ota
file mkdir build/layout

set riser [dict create vss 35.0 vdd 35.8 sp 36.6 sn 37.4 rep 38.2 outp 39.0 outn 39.8]
set reach [dict create]
set centre 17.0

set pair [generate sky130_fd_pr__nfet_01v8_lvt w 6.5 l 0.5 guard 0]
set tail [generate sky130_fd_pr__nfet_01v8 w 4 l 1 guard 0]
set load [generate sky130_fd_pr__pfet_01v8_lvt w 8 l 1 guard 0]
set degeneration [generate sky130_fd_pr__res_high_po_0p35 l 3.2 guard 0]

# TUNED TAILS
# Units keep the 4 um width of the DAC diode. Split into 2 um units, the tails ran
# 4% under itune, since the models differ with width.
set y 3.5
unit_row $tail {
    {tail_dummy0 vss vss vss} {tailp sp ntune vss} {replica rep ntune vss}
    {tailn sn ntune vss} {tail_dummy1 vss vss vss}
} [expr {$centre - 2 * 2.3}] $y 2.3 1.0 4.0 0.275 top \
    [dict create vss [expr {$y - 1.5}] sp [expr {$y - 0.5}] sn [expr {$y + 0.5}] rep [expr {$y + 1.5}]] \
    [dict create ntune 6.4]

# INPUT PAIR
set y 12.0
unit_row $pair {
    {pair_dummy0 vss vss vss} {pairp0 outn inp sp} {pairn0 outp inn sn}
    {pairn1 outp inn sn} {pairp1 outn inp sp} {pair_dummy1 vss vss vss}
} [expr {$centre - 2.5 * 1.8}] $y 1.8 0.5 6.5 0.275 top \
    [dict create sn [expr {$y - 2.4}] outn [expr {$y - 1.2}] vss $y outp [expr {$y + 1.2}] sp [expr {$y + 2.4}]] \
    [dict create inp 16.1 inn 16.7]

# The degeneration resistor sits at the end of the pair, its contacts on the sp and sn tracks.
set xres [expr {$centre + 2.5 * 1.8 + 3.0}]
put $degeneration degeneration $xres $y
via1 $xres [expr {$y + 2.4}]
via1 $xres [expr {$y - 2.4}]

# LOADS
# lp and ln share a centroid, a quarter pitch from the replica master's. The ctrl loads are
# single 8 um fingers like the cmfb diode they copy, so they sit side by side at the centre.
set y 23.5
unit_row $load {
    {load_dummy0 vdd vdd vdd} {loadp0 outp rep vdd} {master0 rep rep vdd} {loadn0 outn rep vdd}
    {master1 rep rep vdd} {loadn1 outn rep vdd} {loadcp outp ctrl vdd} {loadcn outn ctrl vdd}
    {loadp1 outp rep vdd} {master2 rep rep vdd} {master3 rep rep vdd} {loadp2 outp rep vdd}
    {loadn2 outn rep vdd} {load_dummy1 vdd vdd vdd}
} [expr {$centre - 6.5 * 2.3}] $y 2.3 1.0 8.0 0.32 bottom \
    [dict create vdd [expr {$y - 3.0}] rep [expr {$y - 1.0}] outp [expr {$y + 1.0}] outn [expr {$y + 3.0}]] \
    [dict create ctrl 18.0 rep 18.6]
rect nwell 0.5 18.5 34.0 29.2

# TAPS
tap_track p vss 1.0 33.6 0.0
tap_track p vss 1.0 33.6 7.5
tap_track n vdd 1.0 33.6 28.6

# RISERS
dict for {net xr} $riser {
    set ys [lsort -real [dict get $reach $net]]
    rect m3 [expr {$xr - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xr + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# PORTS
foreach net {vdd vss outp outn} {
    port_label $net metal3 [dict get $riser $net] [lindex [lsort -real [dict get $reach $net]] end]
}
port_label ntune metal2 12.0 6.4
port_label inp metal2 12.1 16.1
port_label inn metal2 12.1 16.7
port_label ctrl metal2 1.4 18.0

select top cell
gds write build/layout/ota.gds
quit -noprompt
