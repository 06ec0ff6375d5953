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

# What a command bench gets from signoff: its folder, the header and netlist
# to include, and its corner. Each file, and any other that the bench names,
# must be readable.
proc bench::inputs {args} {
    set inputs [dict create \
        folder [file normalize [bench::need SIGNOFF_DIR]] \
        header [file normalize [bench::need SIGNOFF_HEADER]] \
        netlist [file normalize [bench::need SIGNOFF_NETLIST]] \
        corner [bench::need SIGNOFF_CORNER]]
    foreach path [list [dict get $inputs header] [dict get $inputs netlist] {*}$args] {
        if {![file readable $path]} {
            bench::fail "cannot read $path"
        }
    }
    return $inputs
}

# the whole text of a file that the bench reads, such as signoff's netlist
proc bench::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CPU time of this command bench and of every simulation it has waited for,
# printed as "cpu_seconds N" for doc/cputime.tcl
proc bench::cpu {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    puts [format "cpu_seconds %.2f" [expr {double($ticks) / [exec getconf CLK_TCK]}]]
}
