# Loop gain by Tian's method, and the phase margin at each unity crossing

namespace eval loop {}

proc loop::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero in the loop-gain formula"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc loop::Times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# With a probe source from the return node (+) to the driving node (-) and a
# current source into the driving node: the voltage run gives v_return and
# v_drive, the current run the probe's current. The two return ratios combine
# as T = (Tv Ti - 1)/(Tv + Ti + 2).
proc loop::tian {returned driven probe} {
    set count [llength $returned]
    if {$count == 0 || [llength $driven] != $count || [llength $probe] != $count} {
        error "Tian's method needs equal, non-empty sweeps\
               ($count, [llength $driven] and [llength $probe] points)"
    }
    set gains {}
    foreach vr $returned vd $driven current $probe {
        lassign $vr rr ri
        set tv [loop::Divide [list [expr {-$rr}] [expr {-$ri}]] $vd]
        lassign $current cr ci
        set ti [loop::Divide [list [expr {-$cr}] [expr {-$ci}]] [list [expr {1.0 + $cr}] $ci]]
        lassign [loop::Times $tv $ti] pr pi
        lassign $tv tr tvi
        lassign $ti sr si
        lappend gains [loop::Divide [list [expr {$pr - 1.0}] $pi] \
                                    [list [expr {$tr + $sr + 2.0}] [expr {$tvi + $si}]]]
    }
    return $gains
}

# Phase in degrees, unwrapped from the first point on.
proc loop::Phases {gains} {
    set phases {}
    set previous {}
    set turns 0.0
    foreach gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
        if {$previous ne {}} {
            while {$phase + $turns - $previous > 180.0} {
                set turns [expr {$turns - 360.0}]
            }
            while {$phase + $turns - $previous < -180.0} {
                set turns [expr {$turns + 360.0}]
            }
        }
        set previous [expr {$phase + $turns}]
        lappend phases $previous
    }
    return $phases
}

# {frequency margin} at every downward unity crossing, interpolated against
# log f. A loop with no crossing has no margin to give, so that fails.
proc loop::margins {freqs gains} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gains]} {
        error "loop sweep needs two or more points and one gain per frequency\
               ([llength $freqs] frequencies, [llength $gains] gains)"
    }
    set decibels [lmap gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0.0} {
            error "loop gain is zero at a point of the sweep"
        }
        expr {20.0 * log10($size)}
    }]
    set phases [loop::Phases $gains]
    set found {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set g0 [lindex $decibels [expr {$i - 1}]]
        set g1 [lindex $decibels $i]
        if {$g0 >= 0.0 && $g1 < 0.0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set f0 [lindex $freqs [expr {$i - 1}]]
            set f1 [lindex $freqs $i]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set frequency [expr {$f0 * pow($f1 / $f0, $share)}]
            lappend found [list $frequency [expr {180.0 + $p0 + $share * ($p1 - $p0)}]]
        }
    }
    if {[llength $found] == 0} {
        error "the loop gain never falls through 0 dB in the sweep"
    }
    return $found
}

# The worst {frequency margin} of a list of crossings.
proc loop::worst {crossings} {
    if {[llength $crossings] == 0} {
        error "no crossings to choose from"
    }
    return [lindex [lsort -real -index 1 $crossings] 0]
}
