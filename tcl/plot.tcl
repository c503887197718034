source [file join [file dirname [info script]] measure.tcl]

lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    error "usage: plot.tcl FOLDER OUTPUT.png"
}

set data [file join [file dirname $output] technique.dat]
set channel [open $data w]
set plots {}
set index 0
set files [lsort -dictionary [glob -nocomplain -directory $folder technique_*.ac]]
if {[llength $files] == 0} {
    error "plot: no technique_*.ac files in $folder"
}
foreach file $files {
    regexp {technique_(.*)\.ac$} [file tail $file] -> afilt
    lassign [measure::read_ac $file] freq vectors
    lassign [measure::bandpass $freq [lindex $vectors 0]] f0 q
    puts $channel "# afilt $afilt"
    foreach f $freq point [lindex $vectors 0] {
        lassign $point re im
        puts $channel "[expr {$f / 1e6}] [expr {10.0 * log10($re * $re + $im * $im)}]"
    }
    puts $channel "\n"
    lappend plots [format {"%s" index %d with lines lw 2 title "afilt %s: Q %.2f, f0 %.1f MHz"} \
        $data $index $afilt $q [expr {$f0 / 1e6}]]
    incr index
}
close $channel

set script [join [list \
    "set terminal pngcairo size 640,400 font 'sans,10'" \
    "set output '$output'" \
    "set logscale x" \
    "set xrange \[2:200\]" \
    "set xtics (2, 5, 10, 20, 50, 100, 200)" \
    "set yrange \[-30:10\]" \
    "set grid" \
    "set xlabel 'Frequency (MHz)'" \
    "set ylabel 'Bandpass gain (dB)'" \
    "set key bottom center" \
    "plot [join $plots {, }]"] \n]
exec gnuplot << $script
file delete $data
