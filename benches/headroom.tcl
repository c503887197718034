set here [file dirname [info script]]
source [file join $here .. tcl bench.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl headroom.tcl]

# ngspice writes its model-check report into the working folder, so the runs start in
# the bench's own folder to keep it out of the project.
set dir [file normalize [bench::dir]]
cd $dir
set filter_codes {30 0 127}
set cal_codes {0 64 127}

# The steady window of the oscillation, which cal starts at 1 us
set window_start 3.5e-6
set window_end 4.0e-6

# DEVICES

set channel [open $bench::cells]
set text [read $channel]
close $channel
append text \n [bench::netlist]
set subckts [headroom::parse $text]
set words [regexp -all -inline {\S+} [string tolower [bench::top]]]
set devices [headroom::flatten $subckts [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]] logic]
if {[llength $devices] == 0} {
    error "headroom: the netlist holds no MOSFET"
}
foreach device $devices {
    set structure([dict get $device name]) [headroom::structure $device {vdd vss} $logic]
}

# Every device of every run goes to the listing. In calibration mode the margin is the
# least over the window and the current the largest.
set listing [open [file join $dir devices.txt] w]
puts $listing [format "%-6s %4s %-10s %-22s %9s %8s %8s %8s %8s %10s  %s" \
    mode code class block margin_mv vds vdsat vgs vth id device]

# Rows {block device margin} of the judged devices of one run
proc judge {mode code values} {
    global devices structure listing
    set rows {}
    set index 0
    foreach device $devices {
        set name [dict get $device name]
        set block [dict get $device block]
        if {$mode eq "filter"} {
            foreach parameter {vds vdsat vgs vth id} {
                set $parameter [headroom::value $values "@$name\[$parameter\]"]
            }
            set margin [headroom::margin $vds $vdsat]
            set current $id
            set swing 0.0
        } else {
            set margin [headroom::value $values margin_$index]
            set current [headroom::value $values current_$index]
            set swing [headroom::value $values swing_$index]
            lassign {- - - -} vds vdsat vgs vth
        }
        set class [headroom::classify $structure($name) $current $swing]
        if {$class eq "saturation"} {
            lappend rows [list $block [dict get $device path] $margin]
        }
        puts $listing [format "%-6s %4d %-10s %-22s %9.1f %8s %8s %8s %8s %10.3e  %s" $mode $code $class \
            $block [expr {1e3 * $margin}] {*}[lmap value [list $vds $vdsat $vgs $vth] {Short $value}] \
            $current [dict get $device path]]
        incr index
    }
    if {[llength $rows] == 0} {
        error "headroom: no device judged in $mode mode at code $code"
    }
    return $rows
}

proc Short {value} {
    return [expr {$value eq "-" ? "-" : [format %.4f $value]}]
}

# FILTER MODE

set filter_rows {}
foreach code $filter_codes {
    set body "[bench::fixture quiet][bench::code_sources $code][bench::top]"
    set control "op\n"
    foreach device $devices {
        foreach parameter {vds vdsat id vgs vth} {
            append control "print @[dict get $device name]\[$parameter\]\n"
        }
    }
    set log [bench::ngspice [bench::deck filter$code "situtune operating point at code $code" $body $control]]
    set rows [judge filter $code [headroom::read_values $log]]
    set worst [headroom::worst_by $rows]
    bench::figure worst_filter_${code}_mv [expr {1e3 * [lindex [dict get $worst all] 0]}]
    lappend filter_rows {*}[lmap row $rows {linsert $row 2 $code}]
}

# CALIBRATION MODE

set cal_rows {}
foreach code $cal_codes {
    set sources [bench::code_sources $code]
    regsub {vcal cal 0 0} $sources {vcal cal 0 pwl(0 0 1u 0 1.001u {vdd})} sources
    regsub {vkick kick 0 0} $sources {vkick kick 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0)} sources
    set body "[bench::fixture quiet]$sources[bench::top]"
    append body ".tran 0.2n $window_end $window_start\n"

    # One save line a device, because ngspice silently skipped vectors of a single long
    # save line, and a device vector that was not saved reads as its final value alone.
    # The lengths, counted in windows, show that every vector spans the window.
    set wave [file join $dir cal$code.tran]
    set control "save v(bpp) v(bpn) v(osc)\n"
    foreach device $devices {
        set name [dict get $device name]
        append control "save @$name\[vds\] @$name\[vdsat\] @$name\[id\]\n"
    }
    append control "run\nwrdata $wave v(bpp)-v(bpn) v(osc)\nlet points = length(v(bpp))\nlet lengths = 0\n"
    set index 0
    foreach device $devices {
        set name [dict get $device name]
        append control "let margin_$index = vecmin(abs(@$name\[vds\]) - abs(@$name\[vdsat\]))\n"
        append control "let current_$index = vecmax(abs(@$name\[id\]))\n"
        append control "let swing_$index = vecmax(@$name\[vds\]) - vecmin(@$name\[vds\])\n"
        append control "let lengths = lengths + (length(@$name\[vds\]) + length(@$name\[vdsat\]) + length(@$name\[id\])) / points\n"
        append control "print margin_$index\nprint current_$index\nprint swing_$index\n"
        incr index
    }
    append control "print points\nprint lengths\n"
    set log [bench::ngspice [bench::deck cal$code "situtune calibration-mode peaks at code $code" $body $control]]
    set values [headroom::read_values $log]
    set points [headroom::value $values points]
    if {$points < 100 || abs([headroom::value $values lengths] - 3 * [llength $devices]) > 0.01} {
        error "headroom: device vectors at code $code do not span the window ($points points)"
    }

    # The oscillation must run and be steady, or the peaks are not those of calibration.
    lassign [measure::read_tran $wave 2] time vectors
    lassign $vectors bp osc
    set edges [measure::count_edges $time $osc [expr {[bench::vdd] / 2}] [lindex $time 0] [lindex $time end]]
    if {$edges < 4} {
        error "headroom: no oscillation at code $code ($edges edges of osc in the window)"
    }
    set middle [expr {($window_start + $window_end) / 2}]
    foreach half {early late} {
        set high($half) -Inf
        set low($half) Inf
    }
    foreach t $time v $bp {
        set half [expr {$t < $middle ? "early" : "late"}]
        set high($half) [expr {max($high($half), $v)}]
        set low($half) [expr {min($low($half), $v)}]
    }
    set early [expr {$high(early) - $low(early)}]
    set late [expr {$high(late) - $low(late)}]
    if {$late <= 0 || abs($early - $late) > 0.1 * $late} {
        error "headroom: the oscillation at code $code is not steady ([format %.1f [expr {1e3 * $early}]] then [format %.1f [expr {1e3 * $late}]] mVpp)"
    }

    set rows [judge cal $code $values]
    set worst [headroom::worst_by $rows]
    bench::figure swing_cal_${code}_mv [expr {1e3 * $late}]
    bench::figure worst_cal_${code}_mv [expr {1e3 * [lindex [dict get $worst all] 0]}]
    lappend cal_rows {*}[lmap row $rows {linsert $row 2 $code}]
}
close $listing

# WORST DEVICES
# Rows carry the code beside the device, so the worst of each block names both.

set summary [open [file join $dir worst.md] w]
puts $summary "| Mode | Block | Worst margin (mV) | Device | Code |\n|---|---|---|---|---|"
foreach mode {filter cal} {
    set rows [lmap row [set ${mode}_rows] {
        lassign $row block device code margin
        list $block [list $device $code] $margin
    }]
    set worst [headroom::worst_by $rows]
    foreach block [lsort [dict keys $worst]] {
        lassign [dict get $worst $block] margin where
        set label [expr {$block eq "all" ? "" : "_$block"}]
        bench::figure worst_${mode}${label}_mv [expr {1e3 * $margin}]
        puts $summary [format "| %s | %s | %.1f | %s | %d |" $mode $block [expr {1e3 * $margin}] {*}$where]
    }
}
close $summary
bench::figure devices [llength $devices] %d
bench::cpu headroom
