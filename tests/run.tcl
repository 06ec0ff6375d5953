# Runs every tests/*.test in its own interpreter, or only the tests matching a glob argument

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*"}]

# known misses
set known {}
set listing [file join $tests known_misses.txt]
if {![file exists $listing]} {
    puts "$listing is missing"
    exit 1
}
set channel [open $listing r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend known $line
    }
}
close $channel

set passed 0
set failed 0
set unexpected 0
set seen {}

proc record {name status {message ""}} {
    global passed failed unexpected known
    if {$status eq "pass"} {
        incr passed
        if {$name in $known} {
            puts "PASS $name (listed as a known miss)"
        } else {
            puts "PASS $name"
        }
        return
    }
    incr failed
    set message [string map {\n " | "} $message]
    if {$name in $known} {
        puts "MISS $name: $message"
    } else {
        incr unexpected
        puts "FAIL $name: $message"
    }
}

proc run_test {child file name body} {
    global pattern seen
    if {![string match $pattern $name]} return
    if {$name in $seen} {
        record $name fail "$file defines the test twice"
        return
    }
    lappend seen $name
    if {[catch {$child eval $body} message]} {
        record $name fail $message
    } else {
        record $name pass
    }
}

# Helpers every test file sees. Each check raises an error on a mismatch.
set helpers {
    foreach source [lsort [glob -directory [file join $root meas] *.tcl]] {
        source $source
    }

    proc expect_near {actual expected tolerance {what value}} {
        if {![string is double -strict $actual]} {
            error "$what is '$actual', not a number"
        }
        if {abs($actual - $expected) > $tolerance * abs($expected)} {
            error "$what is $actual, expected $expected within [expr {$tolerance * 100}]%"
        }
    }

    proc expect_within {actual expected margin {what value}} {
        if {![string is double -strict $actual]} {
            error "$what is '$actual', not a number"
        }
        if {abs($actual - $expected) > $margin} {
            error "$what is $actual, expected $expected within $margin"
        }
    }

    proc expect_equal {actual expected {what value}} {
        if {$actual ne $expected} {
            error "$what is '$actual', expected '$expected'"
        }
    }

    proc expect_error {script pattern} {
        if {![catch {uplevel 1 $script} message]} {
            error "expected an error matching '$pattern', got the result '$message'"
        }
        if {![string match $pattern $message]} {
            error "expected an error matching '$pattern', got '$message'"
        }
    }

    # Simulates a deck of tests/cases in this file's scratch folder.
    proc run_case {deck} {
        global cases scratch
        ngspice::run [file join $cases $deck] $scratch
        return $scratch
    }
}

set files [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $files] == 0} {
    puts "no test files in $tests"
    puts "0 passed, 1 failed"
    exit 1
}

foreach file $files {
    set stem [file rootname [file tail $file]]
    set scratch [file join $root build tests $stem]
    file delete -force $scratch
    file mkdir $scratch

    set child [interp create]
    $child eval [list set root $root]
    $child eval [list set cases [file join $tests cases]]
    $child eval [list set scratch $scratch]
    $child alias test run_test $child [file tail $file]
    if {[catch {$child eval $helpers} message]} {
        record "$stem (helpers)" fail $message
    } elseif {[catch {$child eval [list source $file]} message]} {
        record "$stem (file)" fail $message
    }
    interp delete $child
}

if {$passed + $failed == 0} {
    puts "no test matches '$pattern'"
    puts "0 passed, 1 failed"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
