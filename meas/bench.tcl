# What the command benches share: failing loudly, and the run's environment

namespace eval bench {
    variable name bench
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc bench::need {variable} {
    global env
    if {![info exists env($variable)] || $env($variable) eq ""} {
        bench::fail "$variable is not set; run this bench through signoff"
    }
    return $env($variable)
}
