# CENTROID CHECK
# The drawn DAC is flattened and extracted, its unit devices are grouped by the net that
# each one drives, and every group of two or more units must share the array's centre.
# Groups are told apart by their size, because the nets inside the array have no labels.
set work build/layout/dac_centroid
file delete -force $work
file mkdir $work
gds read build/layout/dac.gds
load dac
flatten dac_flat
load dac_flat
cd $work
extract no all
extract all
ext2sim labels off
ext2sim alias off
ext2sim -o dac_flat.sim
cd ../../..

# UNITS
# Every device whose gate is on the most common gate net (nu) is a unit. A line of
# ext2sim reads x gate terminal terminal body, then its sizes and place as key=value.
set lines {}
set handle [open $work/dac_flat.sim]
foreach line [split [read $handle] \n] {
    if {[lindex $line 0] eq "x"} {lappend lines $line}
}
close $handle
set count [dict create]
foreach line $lines {dict incr count [lindex $line 1]}
set nu ""
dict for {net n} $count {
    if {$nu eq "" || $n > [dict get $count $nu]} {set nu $net}
}
set groups [dict create]
foreach line $lines {
    lassign $line kind gate source drain
    if {$gate ne $nu} continue
    foreach field $line {
        if {[regexp {^([xy])=(-?[0-9]+)$} $field -> key value]} {set $key $value}
    }
    set output [expr {$source eq "vss" ? $drain : $source}]
    dict lappend groups $output [list $x $y]
}

# CENTRE
set xs {}
set ys {}
dict for {net places} $groups {
    foreach place $places {
        lappend xs [lindex $place 0]
        lappend ys [lindex $place 1]
    }
}
set xc [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
set yc [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]

# GROUPS
# A unit moved by one slot shifts a group of 64 by about 1e-3 of the span. Rounding to
# the grid leaves up to about 3e-5, so the bound is 2e-4.
set failed 0
foreach {net places} [lsort -stride 2 -index 0 $groups] {
    set n [llength $places]
    set sx 0.0
    set sy 0.0
    foreach place $places {
        set sx [expr {$sx + [lindex $place 0]}]
        set sy [expr {$sy + [lindex $place 1]}]
    }
    set dx [expr {($sx / $n - $xc) / $span}]
    set dy [expr {($sy / $n - $yc) / $span}]
    set centred [expr {abs($dx) < 2e-4 && abs($dy) < 2e-4}]
    if {$n >= 2 && !$centred} {
        puts [format "centroid: group of %d units off centre by %.2e, %.2e of the span" $n $dx $dy]
        incr failed
    } else {
        puts [format "centroid: group of %d units, offset %.2e, %.2e of the span" $n $dx $dy]
    }
}
if {[dict size $groups] != 10} {
    puts "centroid: [dict size $groups] unit groups found where 10 are drawn"
    incr failed
}
if {!$failed} {puts "centroid: all groups centred"}
quit -noprompt
