# Counts that a Verilog bench prints as "name = N"

namespace eval meas {}

# A dict of the named counts in a bench's log. Each name must be printed
# exactly once, as a whole number of zero or more.
proc meas::counts {text names} {
    set counts {}
    foreach name $names {
        set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*\$" $text]
        if {[llength $values] == 0} {
            error "no line '$name = N' in the log"
        }
        if {[llength $values] > 2} {
            error "'$name' is printed [expr {[llength $values] / 2}] times"
        }
        set value [lindex $values 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "$name is '$value', not a count"
        }
        dict set counts $name $value
    }
    return $counts
}
