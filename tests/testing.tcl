namespace eval testing {
    variable passed 0
    variable failed 0
}

proc testing::check {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr testing::passed
    } else {
        incr testing::failed
        puts "FAIL $name: got {$result}, expected {$expected}"
    }
}

proc testing::near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result] || ![string is double -strict $result] || abs($result - $expected) > $tolerance} {
        incr testing::failed
        puts "FAIL $name: got {$result}, expected $expected within $tolerance"
    } else {
        incr testing::passed
    }
}

# passes when the script raises an error whose message matches the pattern
proc testing::fails {name script pattern} {
    if {[catch {uplevel 1 $script} result] && [string match $pattern $result]} {
        incr testing::passed
    } else {
        incr testing::failed
        puts "FAIL $name: expected an error matching {$pattern}, got {$result}"
    }
}

proc testing::finish {} {
    puts "$testing::passed passed, $testing::failed failed"
    exit [expr {$testing::failed > 0}]
}
