# Coupling capacitance between nets of one subcircuit of an extracted netlist

namespace eval netlist {}

# A SPICE number with its scale suffix, in base units
proc netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# The lines of subcircuit cell, continuation lines joined
proc netlist::body {text cell} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set body {}
    set inside 0
    set found 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
            lappend body $line
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    return $body
}

# Total capacitance of plain C elements between each pair of nets, as a dict
# from "net1 net2" (as asked) to farads. Every net asked for must appear in
# the subcircuit, and a subcircuit with no C element at all is not extracted.
proc netlist::coupling {text cell pairs} {
    set body [netlist::body $text $cell]
    set nets {}
    set seen {}
    set capacitors {}
    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} continue
        if {[string index [lindex $words 0] 0] eq "."} {
            if {[lindex $words 0] eq ".subckt"} {
                lappend nets {*}[lrange $words 2 end]
            }
            continue
        }
        set nodes [lrange $words 1 end]
        foreach node $nodes {
            if {[string first = $node] < 0} {
                dict set seen $node 1
            }
        }
        if {[string index [lindex $words 0] 0] eq "c"} {
            if {[llength $words] < 4} {
                error "capacitor line with no value: $line"
            }
            lappend capacitors [lrange $words 1 2] [netlist::number [lindex $words 3]]
        }
    }
    if {[llength $capacitors] == 0} {
        error "subcircuit $cell holds no capacitor, so it is not an extracted netlist"
    }
    set result {}
    foreach pair $pairs {
        foreach net $pair {
            if {![dict exists $seen [string tolower $net]] && [string tolower $net] ni $nets} {
                error "net $net does not appear in $cell"
            }
        }
        set total 0.0
        set wanted [lsort [string tolower $pair]]
        foreach {nodes value} $capacitors {
            if {[lsort $nodes] eq $wanted} {
                set total [expr {$total + $value}]
            }
        }
        dict set result $pair $total
    }
    return $result
}
