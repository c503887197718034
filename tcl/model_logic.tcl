namespace eval model_logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pins "vin hp bp lp d osc c0 c1 c2 c3 c4 c5 c6 cal kick"
}

# MODEL FILES

proc model_logic::osdi {} {
    variable root
    set path [file join $root build model situtune_biquad.osdi]
    if {![file readable $path]} {
        error "model_logic: $path is missing (make model)"
    }
    return $path
}

proc model_logic::cosim {} {
    variable root
    set path [file join $root build logic situtune_cal_sim.spice]
    if {![file readable $path]} {
        error "model_logic: $path is missing (make logic)"
    }
    return $path
}

# The instance n1 and its model card from a dict of parameter values. The supply is the
# deck's own, so a dict that sets vdd must agree with it.
proc model_logic::instance {parameters supply} {
    variable pins
    if {[dict exists $parameters vdd] && abs([dict get $parameters vdd] - $supply) > 1e-9} {
        error "model_logic: the model's vdd [dict get $parameters vdd] is not the supply $supply"
    }
    set card ".model biquad situtune_biquad"
    dict for {name value} [dict merge $parameters [list vdd $supply]] {
        if {![regexp {^[a-z_][a-z0-9_]*$} $name]} {
            error "model_logic: bad parameter name '$name'"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "model_logic: parameter $name is not a number ($value)"
        }
        append card " $name=[format %.10g $value]"
    }
    return "n1 $pins biquad\n$card\n"
}

# The compiled model is loaded from the control section before the netlist is read, so a
# deck runs alike by hand and under signoff. Under signoff the start-up file in
# SPICE_USERINIT_DIR loads the same library first, and ngspice takes the second load
# without a message.
proc model_logic::preload {} {
    return "pre_osdi [osdi]\n"
}

# HOST INPUTS
# A clock or control input of the logic as the host drives it: a pulse with 1 ns edges
# through 50 Ohm into a kit buffer whose output is the pin. The buffers run from their own
# supply node, host, so that the IP's supply current leaves them out.
proc model_logic::host_input {pin pulse ground} {
    if {![regexp {^[a-z][a-z0-9_]*$} $pin]} {
        error "model_logic: bad pin name '$pin'"
    }
    if {![regexp {^pulse\(.*\)$} $pulse]} {
        error "model_logic: $pin is driven by '$pulse', not a pulse"
    }
    return "v${pin}_host ${pin}_host 0 $pulse
r${pin}_host ${pin}_host ${pin}_buffer 50
x${pin}_buffer ${pin}_buffer $ground $ground host host $pin sky130_fd_sc_hd__buf_2
"
}

# A single rising edge of 1 ns at time, as a pulse that stays high past any run
proc model_logic::rise_at {time} {
    return "pulse(0 {vdd} $time 1n 1n 1 2)"
}

# The 20 MHz reference clock, first rising at 100 ns
proc model_logic::clock {} {
    return "pulse(0 {vdd} 100n 1n 1n 24n 50n)"
}

proc model_logic::host_supply {} {
    return "vhost host 0 {vdd}\n"
}

# FREE-RUNNING OSCILLATION
# Calibration mode at a fixed code without the logic: cal rises at 0.2 us with a 0.1 us
# kick, and the frequency is taken over whole periods from 1 us to the end of the run.
# Returns the frequency in Hz.
proc model_logic::oscillate {parameters code {name oscillate} {stop 4e-6}} {
    set supply [bench::vdd]
    set half [expr {$supply / 2.0}]
    set wave [file join [bench::dir] $name.tran]
    set lines [list "* situtune model oscillating at code $code" ".param vdd=$supply" "vsupply vdd 0 {vdd}"]
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vc$bit c$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    lappend lines "vcal cal 0 pwl(0 0 0.2u 0 0.201u {vdd})"
    lappend lines "vkick kick 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.3u {vdd} 0.301u 0)"
    lappend lines "vin vin 0 0"
    lappend lines [string trimright [instance $parameters $supply]]
    lappend lines ".control" [string trimright [preload]] "set num_threads=1" "save v(osc)"
    lappend lines "tran 1n $stop 0 1n" "wrdata $wave v(osc)" ".endc" ".end"
    set deck [file join [bench::dir] $name.sp]
    Write $deck [join $lines \n]
    Run $deck
    lassign [measure::read_tran $wave 1] time vectors
    return [measure::osc_frequency $time [lindex $vectors 0] 1e-6 $stop $half]
}

# CALIBRATION RUN
# Reset is released at 1 us and en rises at 2 us. A full calibration is done 55.4 us
# later and a warm start 9.8 us later, so the runs stop at 58 and 14 us. Options: warm and
# code_in for a warm start, name for the deck's files, stopped for a model whose
# oscillation is meant to stop, and host 0 for ideal sources with the same edges on clk,
# rst_n and en in place of the host inputs. A stopped oscillation leaves the counters'
# enables in reset, so win never opens. The run then must show no osc edge while cal is
# high, and every window counts as zero.
proc model_logic::calibrate {parameters {options {}}} {
    variable root
    set settings [dict merge {warm 0 code_in 0 name calibrate stopped 0 host 1} $options]
    if {[dict size $settings] != 5} {
        error "model_logic: unknown option among [dict keys $options]"
    }
    dict with settings {}
    if {![string is integer -strict $code_in] || $code_in < 0 || $code_in > 127} {
        error "model_logic: code_in $code_in is not a 7-bit code"
    }
    if {$host ni {0 1}} {
        error "model_logic: host is $host, not 0 or 1"
    }
    set supply [bench::vdd]
    set half [expr {$supply / 2.0}]
    set stop [expr {$warm ? 14e-6 : 58e-6}]
    set wave [file join [bench::dir] $name.tran]

    # DECK
    set lines [list "* situtune model with the calibration logic" ".include [bench::setting HEADER]"]
    if {$host} {
        lappend lines ".include $bench::cells"
    }
    lappend lines ".include [cosim]" ".include [file join $root spice logic.spice]" "vsupply vdd 0 {vdd}"
    set inputs [list clk [clock] rst_n [rise_at 1u] en [rise_at 2u]]
    if {$host} {
        lappend lines [string trimright [host_supply]]
        foreach {pin pulse} $inputs {
            lappend lines [string trimright [host_input $pin $pulse 0]]
        }
    } else {
        foreach {pin pulse} $inputs {
            lappend lines "v$pin $pin 0 $pulse"
        }
    }
    lappend lines "vwarm warm 0 [expr {$warm ? {{vdd}} : 0}]"
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vci$bit ci$bit 0 [expr {($code_in >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    lappend lines "xlogic clk rst_n en warm ci0 ci1 ci2 ci3 ci4 ci5 ci6 osc c0 c1 c2 c3 c4 c5 c6 done err win cal kick vdd 0 situtune_logic"
    lappend lines "vin vin 0 0"
    lappend lines [string trimright [instance $parameters $supply]]
    lappend lines ".control" [string trimright [preload]] "set num_threads=1"
    lappend lines "save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(done) v(err) v(win) v(osc) v(cal)"
    lappend lines "tran 1n $stop 0 1n"
    lappend lines "meas tran done_at when v(done)=$half rise=1"
    set end [expr {$stop - 0.1e-6}]
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "meas tran level$bit find v(c$bit) at=$end"
    }
    lappend lines "meas tran err_level find v(err) at=$end"
    lappend lines "wrdata $wave v(win) v(osc) v(cal)" ".endc" ".end"
    set deck [file join [bench::dir] $name.sp]
    Write $deck [join $lines \n]
    set log [Run $deck]

    # RESULTS
    set code 0
    for {set bit 0} {$bit < 7} {incr bit} {
        if {[bench::value $log level$bit] > $half} {
            incr code [expr {1 << $bit}]
        }
    }
    set result [dict create code $code \
        err [expr {[bench::value $log err_level] > $half}] \
        done_us [expr {[bench::value $log done_at] * 1e6 - 2.0}]]

    lassign [measure::read_tran $wave 3] time vectors
    lassign $vectors win osc cal
    set trials [expr {$warm ? 1 : 7}]
    if {$stopped} {
        Stopped $time $win $osc $cal $half
        set counts [lrepeat $trials 0]
    } elseif {[catch {count_windows $time $win $osc $half} counts]} {
        Wrong WINDOW $result "$counts in $wave"
    }
    if {[llength $counts] != $trials} {
        Wrong WINDOW $result "model_logic: [llength $counts] count windows in $wave instead of $trials"
    }
    dict set result counts $counts

    # DECISIONS
    set target [common::logic_target]
    set faults [decisions $counts $code [dict get $result err] $target [expr {$warm ? 0 : 6}]]
    if {$warm && ($code >> 1) != ($code_in >> 1)} {
        lappend faults "the warm start changed code_in $code_in to $code above bit 0"
    }
    if {$faults ne {}} {
        Wrong DECISION $result "model_logic: the logic disagrees with its windows in $name: [join $faults {; }]"
    }
    return $result
}

# A run whose windows or decisions are wrong fails with the error code MODEL_LOGIC KIND
# RESULT, so that a bench can count it as a wrong result of the logic.
proc model_logic::Wrong {kind result message} {
    throw [list MODEL_LOGIC $kind $result] $message
}

# ngspice only warns of a parameter that the model does not have, and runs on without it.
proc model_logic::Run {deck} {
    set log [bench::ngspice $deck]
    if {[regexp -line {(?i)^.*(unrecognized parameter|model issue).*$} $log line]} {
        error "model_logic: ngspice reported '[string trim $line]' in [file rootname $deck].log"
    }
    return $log
}

proc model_logic::Write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc model_logic::Stopped {time win osc cal threshold} {
    set edges [measure::crossings $time $cal $threshold]
    if {[llength $edges] != 2 || [lindex $edges 0 1] != 1} {
        error "model_logic: cal does not rise and fall once in a stopped run"
    }
    set open [lindex $edges 0 0]
    set close [lindex $edges 1 0]
    set count [measure::count_edges $time $osc $threshold $open $close]
    if {$count != 0} {
        error "model_logic: $count osc edges while cal is high in a run that should stop"
    }
    if {[measure::crossings $time $win $threshold] ne {}} {
        error "model_logic: win moved in a run without osc edges"
    }
}

# COUNT WINDOWS
# The osc edges inside each window that win marks, from the waveform
proc model_logic::count_windows {time win osc threshold} {
    set edges [measure::crossings $time $win $threshold]
    if {[llength $edges] % 2} {
        error "model_logic: a count window is still open at the end of the run"
    }
    set counts {}
    foreach {open close} $edges {
        if {[lindex $open 1] != 1 || [lindex $close 1] != -1} {
            error "model_logic: the count windows do not alternate"
        }
        lappend counts [measure::count_edges $time $osc $threshold [lindex $open 0] [lindex $close 0]]
    }
    return $counts
}

# A wrdata file of win and osc, in that order
proc model_logic::windows {path threshold} {
    lassign [measure::read_tran $path 2] time vectors
    return [count_windows $time {*}$vectors $threshold]
}

# THE LOGIC'S RULE
# Each window decides one bit, from first down: kept when the count is not above the
# target. A later trial moves only lower bits, so the final code holds every decision. err
# is set by a window under half the target (integer division, as in the RTL) or by a
# search that ends at code 0 or 127. Returns the disagreements.
proc model_logic::decisions {counts code err target first} {
    if {[llength $counts] != $first + 1} {
        error "model_logic: [llength $counts] windows for [expr {$first + 1}] decisions"
    }
    set faults {}
    set low 0
    set bit $first
    foreach count $counts {
        set kept [expr {$count <= $target}]
        if {$kept != (($code >> $bit) & 1)} {
            lappend faults "window of bit $bit counted $count against $target and the bit is [expr {($code >> $bit) & 1}]"
        }
        if {$count < $target / 2} {
            set low 1
        }
        incr bit -1
    }
    set expected [expr {$low || $code == 0 || $code == 127}]
    if {$expected != $err} {
        lappend faults "err is $err, the windows and the code give $expected"
    }
    return $faults
}

# The search that the logic makes on a count for each code: seven trials from 64, or the
# final trial alone from code_in for a warm start. command is called as {*}command code and
# returns the count. Returns a dict of the final code, its err and the trials as
# {code count} pairs.
proc model_logic::search {command target {warm 0} {code_in 0}} {
    if {$warm} {
        set trial [expr {$code_in | 1}]
        set count [uplevel #0 [linsert $command end $trial]]
        if {![string is double -strict $count] || $count != $count} {
            error "model_logic: code $trial gave $count"
        }
        set code [expr {$count <= $target ? $trial : $trial - 1}]
        set trace [list [list $trial $count]]
    } else {
        set code [measure::sar_search $command $target trace]
    }
    set err [expr {$code == 0 || $code == 127}]
    foreach pair $trace {
        if {[lindex $pair 1] < $target / 2} {
            set err 1
        }
    }
    return [dict create code $code err $err trials $trace]
}
