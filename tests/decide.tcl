#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches decide.tcl]

# MARGIN
near "margin above the target" [lindex [decide::judge 221.5 219 0] 0] 2.5 1e-9
near "margin below the target" [lindex [decide::judge 216.25 219 1] 0] -2.75 1e-9

# OUTSIDE THE BAND
# Above the target the bit must be cleared, below it kept, whichever way round.
equal "above, cleared" [lindex [decide::judge 221.5 219 0] 1] 1
equal "above, kept" [lindex [decide::judge 221.5 219 1] 1] 0
equal "below, kept" [lindex [decide::judge 216.25 219 1] 1] 1
equal "below, cleared" [lindex [decide::judge 216.25 219 0] 1] 0
equal "just above the band, kept" [lindex [decide::judge 220.02 219 1] 1] 0
equal "just below the band, cleared" [lindex [decide::judge 217.98 219 0] 1] 0

# INSIDE THE BAND
# The ff_cold case: 219.36 settled, 219 counted in the window, the bit kept.
equal "inside, kept" [lindex [decide::judge 219.36 219 1] 1] 1
equal "inside, cleared" [lindex [decide::judge 219.36 219 0] 1] 1
equal "band edge above, kept" [lindex [decide::judge 220.0 219 1] 1] 1
equal "band edge below, cleared" [lindex [decide::judge 218.0 219 0] 1] 1

# GARBLED INPUT
raises "settled count missing" "*settled count is not a number*" {
    decide::judge "" 219 1
}
raises "settled count not a number" "*settled count is not a number*" {
    decide::judge nan 219 1
}
raises "target garbled" "*target count is not a number*" {
    decide::judge 219.36 2l9 1
}
raises "bit not a bit" "*not 0 or 1*" {
    decide::judge 219.36 219 2
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
