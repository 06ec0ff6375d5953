# Readers of the OpenROAD flow's reports

package require json

namespace eval flow {}

# worst setup and hold slack from report_worst_slack -max and -min
proc flow::worst_slacks {text} {
    set slacks {}
    foreach line [split $text \n] {
        if {![regexp {^worst slack (max|min) (\S+)\s*$} $line -> side value]} continue
        if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            error "worst $side slack '$value' is not a number"
        }
        if {[dict exists $slacks $side]} {
            error "worst $side slack is reported twice"
        }
        dict set slacks $side $value
    }
    foreach side {max min} {
        if {![dict exists $slacks $side]} {
            error "no worst $side slack in the timing log"
        }
    }
    return $slacks
}

# What check_setup printed between the lines "check_setup begin" and
# "check_setup end", as a list of lines; empty when the constraints are clean
proc flow::setup_warnings {text} {
    set lines [lmap line [split $text \n] {string trim $line}]
    set begin [lsearch -exact $lines "check_setup begin"]
    set end [lsearch -exact $lines "check_setup end"]
    if {$begin < 0 || $end < $begin} {
        error "no check_setup report in the timing log"
    }
    return [lsearch -all -inline -not -exact [lrange $lines $begin+1 $end-1] ""]
}

# A detailed-routing metric of logs/5_2_route.json, which must be present
# and a count
proc flow::route_metric {text name} {
    if {![string match "\{*" [string trimleft $text]] || ![json::validate $text]
            || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        error "the routing metrics are not one JSON object"
    }
    set metrics [lindex $values 0]
    if {![dict exists $metrics $name]} {
        error "no $name in the routing metrics"
    }
    set value [dict get $metrics $name]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is '$value', not a count"
    }
    return $value
}

# Violations in the detailed router's DRC report (reports/5_route_drc.rpt).
# Each one is a type line, a sources line, any comment lines and a box line,
# as OpenROAD writes and reads them back; any other line is an error.
proc flow::drc_violations {text} {
    set count 0
    set expect type
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        switch -- $expect {
            type {
                if {![regexp {^\s*violation type: \S} $line]} {
                    error "line $number of the DRC report is not a violation type: $line"
                }
                incr count
                set expect srcs
            }
            srcs {
                if {![regexp {^\s*srcs:} $line]} {
                    error "line $number of the DRC report is not a sources line: $line"
                }
                set expect bbox
            }
            bbox {
                if {[regexp {^\s*(comment|congestion information): } $line]} continue
                if {![regexp {^\s*bbox = \(.*\) - \(.*\) on Layer \S} $line]} {
                    error "line $number of the DRC report is not a box line: $line"
                }
                set expect type
            }
        }
    }
    if {$expect ne "type"} {
        error "the DRC report ends inside a violation"
    }
    return $count
}
