# Frequency-response figures: value at a frequency, -3 dB bandwidth, peaking

namespace eval meas {}

proc meas::CheckSweep {freqs values} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $values]} {
        error "sweep needs two or more points and one value per frequency\
               ([llength $freqs] frequencies, [llength $values] values)"
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "sweep frequencies must be positive and rising (got $f after $previous)"
        }
        set previous $f
    }
}

# Value at frequency f, interpolated linearly against log f.
proc meas::value_at {freqs values f} {
    meas::CheckSweep $freqs $values
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "frequency $f is outside the sweep\
               ([lindex $freqs 0] to [lindex $freqs end])"
    }
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set f1 [lindex $freqs [expr {$i + 1}]]
        if {$f <= $f1} break
    }
    set f0 [lindex $freqs $i]
    set f1 [lindex $freqs [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    set t [expr {log($f / $f0) / log($f1 / $f0)}]
    return [expr {$v0 + $t * ($v1 - $v0)}]
}

# Frequency of the last downward crossing of reference/sqrt(2), interpolated
# in dB against log f. Fails if the response never falls through that level.
proc meas::bandwidth {freqs mags reference} {
    meas::CheckSweep $freqs $mags
    if {$reference <= 0} {
        error "bandwidth needs a positive reference, got $reference"
    }
    set level [expr {$reference / sqrt(2.0)}]
    if {[lindex $mags end] >= $level} {
        error "response is still above the -3 dB level at [lindex $freqs end] Hz"
    }
    for {set i [expr {[llength $mags] - 2}]} {$i >= 0} {incr i -1} {
        set m0 [lindex $mags $i]
        set m1 [lindex $mags [expr {$i + 1}]]
        if {$m0 >= $level && $m1 < $level} {
            if {$m1 <= 0} {
                error "response reaches zero at [lindex $freqs [expr {$i + 1}]] Hz"
            }
            set f0 [lindex $freqs $i]
            set f1 [lindex $freqs [expr {$i + 1}]]
            set t [expr {log($level / $m0) / log($m1 / $m0)}]
            return [expr {$f0 * pow($f1 / $f0, $t)}]
        }
    }
    error "response never falls through the -3 dB level"
}

# Peaking in dB over the reference, 0 when the response never exceeds it.
# An interior maximum is refined with a parabola in dB against log f, so a
# narrow peak between grid points is not underestimated.
proc meas::peaking_db {freqs mags reference} {
    meas::CheckSweep $freqs $mags
    if {$reference <= 0} {
        error "peaking needs a positive reference, got $reference"
    }
    set top 0
    set i 0
    foreach m $mags {
        if {$m > [lindex $mags $top]} {
            set top $i
        }
        incr i
    }
    set peak [lindex $mags $top]
    if {$peak <= $reference} {
        return 0.0
    }
    set peak_db [expr {20.0 * log10($peak / $reference)}]

    if {$top > 0 && $top < [llength $mags] - 1} {
        set xs {}
        set ys {}
        foreach k [list [expr {$top - 1}] $top [expr {$top + 1}]] {
            lappend xs [expr {log10([lindex $freqs $k])}]
            lappend ys [expr {20.0 * log10(max([lindex $mags $k], 1e-300) / $reference)}]
        }
        lassign $xs x0 x1 x2
        lassign $ys y0 y1 y2
        set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
        set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
        set curve [expr {($d12 - $d01) / ($x2 - $x0)}]
        if {$curve < 0} {
            set x [expr {(($x0 + $x1) - $d01 / $curve) / 2.0}]
            set refined [expr {$y0 + $d01 * ($x - $x0) + $curve * ($x - $x0) * ($x - $x1)}]
            if {$refined > $peak_db} {
                set peak_db $refined
            }
        }
    }
    return $peak_db
}

# Frequency of the first downward crossing of reference/sqrt(2) below the
# frequency at, going down: a high-pass corner. Interpolated in dB against
# log f. Fails if the response stays above that level down to the sweep's start.
proc meas::corner_below {freqs mags reference at} {
    meas::CheckSweep $freqs $mags
    if {$reference <= 0} {
        error "corner needs a positive reference, got $reference"
    }
    if {$at <= [lindex $freqs 0] || $at > [lindex $freqs end]} {
        error "frequency $at is outside the sweep ([lindex $freqs 0] to [lindex $freqs end])"
    }
    set level [expr {$reference / sqrt(2.0)}]
    set top [lsearch -sorted -real -bisect $freqs $at]
    for {set i $top} {$i > 0} {incr i -1} {
        set m0 [lindex $mags [expr {$i - 1}]]
        set m1 [lindex $mags $i]
        if {$m1 >= $level && $m0 < $level} {
            if {$m0 <= 0} {
                error "response reaches zero at [lindex $freqs [expr {$i - 1}]] Hz"
            }
            set f0 [lindex $freqs [expr {$i - 1}]]
            set f1 [lindex $freqs $i]
            set t [expr {log($level / $m0) / log($m1 / $m0)}]
            return [expr {$f0 * pow($f1 / $f0, $t)}]
        }
    }
    error "response stays above the -3 dB level down to [lindex $freqs 0] Hz"
}
