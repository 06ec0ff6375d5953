# Reading and editing subcircuits of SPICE netlists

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

# The lines of a netlist, each continuation line joined to the one before
proc netlist::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# The lines of subcircuit cell, continuation lines joined
proc netlist::body {text cell} {
    set joined [netlist::lines $text]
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

# The words of one element of subcircuit cell, found by its name
proc netlist::element {text cell name} {
    set name [string tolower $name]
    foreach line [lrange [netlist::body $text $cell] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq $name} {
            return $words
        }
    }
    error "no element $name in $cell"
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

# Whether the words of an element line are a kit MOSFET: drain, gate, source,
# body, then a model name with fet in it
proc netlist::mosfet {words} {
    return [expr {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 6
                  && [string match -nocase *fet* [lindex $words 5]]}]
}

# One net of one subcircuit split for a probe. Every MOSFET terminal of cell
# at one of the indices (1 drain, 2 gate, 3 source) that is on net moves to
# moved, and the lines of extra are added before the cell's .ends. Returns
# the netlist, how many MOSFET lines moved, and whether net appears in cell.
proc netlist::detach {text cell net indices moved extra} {
    set net [string tolower $net]
    set result {}
    set inside 0
    set found 0
    set seen 0
    set count 0
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $cell]} {
            set inside 1
            set found 1
            if {$net in [string tolower [lrange $words 2 end]]} {
                set seen 1
            }
        } elseif {$inside && $first eq ".ends"} {
            lappend result {*}$extra
            set inside 0
        } elseif {$inside && $first ne "" && ![string match {[*$.]*} $first]} {
            if {$net in [string tolower $words]} {
                set seen 1
            }
            if {[netlist::mosfet $words]} {
                set changed 0
                foreach index $indices {
                    if {[string tolower [lindex $words $index]] eq $net} {
                        lset words $index $moved
                        set changed 1
                    }
                }
                if {$changed} {
                    set line [join $words]
                    incr count
                }
            }
        }
        lappend result $line
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    return [list [join $result \n] $count $seen]
}

# The netlist with a loop cut at the gates on one net of one subcircuit. Every
# MOSFET of cell whose gate is on net moves its gate to net_cut, and lines
# are added before the cell's .ends: the probe from net to net_cut and the
# current source into net_cut, each with its AC magnitude as given. The
# gate must exist, so that a renamed net never leaves the loop whole.
proc netlist::cut {text cell net probe inject} {
    set net [string tolower $net]
    set extra [list "vloopprobe $net ${net}_cut dc 0 ac $probe" "iloopinject 0 ${net}_cut dc 0 ac $inject"]
    lassign [netlist::detach $text $cell $net {2} ${net}_cut $extra] result gates
    if {$gates == 0} {
        error "no MOSFET gate on net $net in $cell"
    }
    return $result
}

# The netlist with a 0 V source in series with the channels on one net of one
# subcircuit. Every MOSFET drain or source of cell on net moves to net_meter,
# and the source runs from net_meter to net, so its current is the current
# that those channels send into net. Gates, bodies and every other element
# stay on net. The net must reach at least one drain or source.
proc netlist::ammeter {text cell net source} {
    set net [string tolower $net]
    set meter ${net}_meter
    lassign [netlist::detach $text $cell $net {1 3} $meter [list "$source $meter $net dc 0"]] result moved seen
    if {!$seen} {
        error "net $net does not appear in $cell"
    }
    if {$moved == 0} {
        error "no MOSFET drain or source on net $net in $cell"
    }
    return $result
}
