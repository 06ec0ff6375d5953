# Coupling figures of an extracted netlist that the layout is held to

namespace eval coupling {}

# Least-squares slope and intercept of y against x
proc coupling::fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a fit needs two or more points, one y for each x"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "every x is the same, so there is no slope"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# The wiring share of the coupling from in to a. The fixed bank units are
# wired from in to a, so the fringe between each unit's own plates is
# extracted as in-to-a coupling too, and it is part of the fixed Cf. Each
# bit's units are the same unit between in and the bit's bottom plate, so
# the part of that coupling that grows with the number of units (the slope
# over the four bits) is one unit's fringe. Returns a dict of the total,
# the unit fringe and the wiring share, in farads.
proc coupling::in_a_wiring {text cell in a bottoms units fixed} {
    set pairs [list [list $in $a]]
    foreach bottom $bottoms {
        lappend pairs [list $in $bottom]
    }
    set found [netlist::coupling $text $cell $pairs]
    set ys [lmap bottom $bottoms {dict get $found [list $in $bottom]}]
    lassign [coupling::fit $units $ys] unit
    set total [dict get $found [list $in $a]]
    return [dict create total $total unit $unit wiring [expr {$total - $fixed * $unit}]]
}

# The worst coupling from any of the victims (summed) to one of the
# aggressors; returns the aggressor and its farads, and the dict of pairs
proc coupling::worst {text cell victims aggressors} {
    set pairs {}
    foreach aggressor $aggressors {
        foreach victim $victims {
            lappend pairs [list $victim $aggressor]
        }
    }
    set found [netlist::coupling $text $cell $pairs]
    set worst {}
    set most -1.0
    foreach aggressor $aggressors {
        set sum 0.0
        foreach victim $victims {
            set sum [expr {$sum + [dict get $found [list $victim $aggressor]]}]
        }
        if {$sum > $most} {
            set most $sum
            set worst $aggressor
        }
    }
    return [list $worst $most $found]
}
