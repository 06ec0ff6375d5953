# Worst-case pick and the Cf trim rule

namespace eval meas {}

# The name and value of the smallest (min) or largest (max) entry of a dict of
# named values. On a tie the entry listed first wins.
proc meas::pick_worst {mode named} {
    if {$mode ni {min max}} {
        error "pick_worst mode must be min or max, got '$mode'"
    }
    if {[dict size $named] == 0} {
        error "pick_worst got no values"
    }
    set best ""
    foreach {name value} $named {
        if {![string is double -strict $value]} {
            error "pick_worst: $name is not a number ('$value')"
        }
        if {$best eq ""
                || ($mode eq "min" && $value < $best_value)
                || ($mode eq "max" && $value > $best_value)} {
            set best $name
            set best_value $value
        }
    }
    return [list $best $best_value]
}

# Cf code chosen from rows of {code bw peaking} dicts (bw in Hz, peaking in
# dB), in any order:
#   1. the lowest code with bw >= min_bw and peaking <= max_peaking;
#   2. else the code of largest bw with peaking <= fallback_peaking;
#   3. else the code of least peaking, which fails the peaking row.
# Returns a dict of code and rule (primary, fallback or least_peaking). Ties
# go to the lower code.
proc meas::trim_code {rows args} {
    set limits [dict merge {-min_bw 40e6 -max_peaking 1.0 -fallback_peaking 1.5} $args]
    dict for {key value} $limits {
        if {$key ni {-min_bw -max_peaking -fallback_peaking}} {
            error "trim_code: unknown option $key"
        }
    }
    if {[llength $rows] == 0} {
        error "trim_code got no rows"
    }
    foreach row $rows {
        foreach key {code bw peaking} {
            if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                error "trim_code: row '$row' lacks a numeric $key"
            }
        }
    }
    set sorted [lsort -command {apply {{a b} {
        expr {[dict get $a code] - [dict get $b code]}
    }}} $rows]

    # primary
    foreach row $sorted {
        if {[dict get $row bw] >= [dict get $limits -min_bw]
                && [dict get $row peaking] <= [dict get $limits -max_peaking]} {
            return [dict create code [dict get $row code] rule primary]
        }
    }

    # fallback
    set chosen ""
    foreach row $sorted {
        if {[dict get $row peaking] <= [dict get $limits -fallback_peaking]
                && ($chosen eq "" || [dict get $row bw] > [dict get $chosen bw])} {
            set chosen $row
        }
    }
    if {$chosen ne ""} {
        return [dict create code [dict get $chosen code] rule fallback]
    }

    # least peaking
    set chosen [lindex $sorted 0]
    foreach row $sorted {
        if {[dict get $row peaking] < [dict get $chosen peaking]} {
            set chosen $row
        }
    }
    return [dict create code [dict get $chosen code] rule least_peaking]
}
