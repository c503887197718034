set passed 0
set failed 0

proc pass {} {
    incr ::passed
}

proc fail {name message} {
    incr ::failed
    puts "FAIL $name: $message"
}

proc near {name value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        fail $name "got $value, expected $expected within $tolerance"
    } else {
        pass
    }
}

proc equal {name value expected} {
    if {$value ne $expected} {
        fail $name "got $value, expected $expected"
    } else {
        pass
    }
}

# The script must raise an error whose message matches pattern.
proc raises {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match -nocase $pattern $message]} {
            pass
        } else {
            fail $name "wrong error: $message"
        }
    } else {
        fail $name "no error, returned $message"
    }
}

proc case {name} {
    return [file join $::cases $name]
}
