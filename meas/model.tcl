# Figures of the behavioural model's bench: stage poles, noise fit, tone sweep, step and eye

namespace eval meas {}

proc meas::CheckNumbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what holds '$value', which is not a number"
        }
    }
}

# Linear interpolation in a trace whose times rise.
proc meas::trace_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || [llength $values] != $last + 1} {
        error "trace needs two or more samples and one value per time\
               ([llength $times] times, [llength $values] values)"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the trace ([lindex $times 0] to [lindex $times end])"
    }
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i >= $last} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($t - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
}

# Gain of one stage at its reference frequency, and its pole: the first
# downward crossing of gain/sqrt(2) above that frequency, interpolated in dB
# against log f. Later crossings are left alone, because a stage's ratio can
# rise again where its input feeds through at several GHz.
proc meas::stage_pole {freqs mags reference} {
    meas::CheckSweep $freqs $mags
    meas::CheckNumbers "stage magnitude" $mags
    set gain [meas::value_at $freqs $mags $reference]
    if {$gain <= 0} {
        error "stage gain at $reference Hz is $gain, not positive"
    }
    set level [expr {$gain / sqrt(2.0)}]
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set f0 [lindex $freqs $i]
        set f1 [lindex $freqs [expr {$i + 1}]]
        if {$f1 <= $reference} continue
        set m0 [lindex $mags $i]
        set m1 [lindex $mags [expr {$i + 1}]]
        if {$m0 >= $level && $m1 < $level} {
            if {$m1 <= 0} {
                error "stage response reaches zero at $f1 Hz"
            }
            set t [expr {log($level / $m0) / log($m1 / $m0)}]
            return [list $gain [expr {$f0 * pow($f1 / $f0, $t)}]]
        }
    }
    error "stage response never falls to -3 dB of its gain at $reference Hz\
           (sweep ends at [lindex $freqs end] Hz)"
}

# Fit of an input-referred noise density (A/rtHz) between f1 and f2 to
# S(f) = white^2 + (rise f)^2, by least squares of S against f^2. Each point
# is weighted by 1/S^2, so that the fit is judged by its relative error, as
# its error in dB is. Returns a dict of white (A/rtHz), rise (A/Hz^1.5), the
# largest error in dB over the band (signed, the model over the data) and the
# number of points fitted.
proc meas::noise_fit {freqs density f1 f2} {
    meas::CheckSweep $freqs $density
    meas::CheckNumbers "noise density" $density
    if {!($f1 < $f2)} {
        error "noise fit band must rise (got $f1 to $f2)"
    }
    set s00 0.0
    set s01 0.0
    set s11 0.0
    set t0 0.0
    set t1 0.0
    set points 0
    foreach f $freqs value $density {
        if {$f < $f1 || $f > $f2} continue
        if {$value <= 0} {
            error "noise density at $f Hz is $value, not positive"
        }
        # scaled to MHz, so that the normal equations stay well conditioned
        set x [expr {($f / 1e6) ** 2}]
        set s [expr {$value * $value}]
        set weight [expr {1.0 / ($s * $s)}]
        set s00 [expr {$s00 + $weight}]
        set s01 [expr {$s01 + $weight * $x}]
        set s11 [expr {$s11 + $weight * $x * $x}]
        set t0 [expr {$t0 + $weight * $s}]
        set t1 [expr {$t1 + $weight * $x * $s}]
        incr points
    }
    if {$points < 3} {
        error "noise fit needs three or more points between $f1 and $f2 Hz, got $points"
    }
    set determinant [expr {$s00 * $s11 - $s01 * $s01}]
    if {$determinant <= 0} {
        error "noise fit is singular; the band holds too narrow a spread of frequencies"
    }
    set intercept [expr {($t0 * $s11 - $t1 * $s01) / $determinant}]
    set slope [expr {($s00 * $t1 - $s01 * $t0) / $determinant}]
    if {$intercept <= 0 || $slope < 0} {
        error "the density does not have the shape white^2 + (rise f)^2 between $f1 and $f2 Hz\
               (fitted white^2 $intercept, rise^2 $slope per MHz^2)"
    }
    set white [expr {sqrt($intercept)}]
    set rise [expr {sqrt($slope) / 1e6}]
    return [dict create white $white rise $rise points $points \
        worst_db [meas::noise_fit_error $freqs $density $white $rise $f1 $f2]]
}

# Largest error in dB of white^2 + (rise f)^2 against the density between f1
# and f2, signed (positive where the fit is above the density).
proc meas::noise_fit_error {freqs density white rise f1 f2} {
    meas::CheckSweep $freqs $density
    meas::CheckNumbers "noise density" $density
    set worst ""
    foreach f $freqs value $density {
        if {$f < $f1 || $f > $f2} continue
        if {$value <= 0} {
            error "noise density at $f Hz is $value, not positive"
        }
        set fitted [expr {$white * $white + ($rise * $f) ** 2}]
        set error [expr {10.0 * log10($fitted / ($value * $value))}]
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no point of the density lies between $f1 and $f2 Hz"
    }
    return $worst
}

# -3 dB bandwidth of a sine sweep, from rows of {frequency magnitude} in any
# order: the last downward crossing of the magnitude at the reference
# frequency over sqrt(2). The reference must be one of the tones.
proc meas::tone_bandwidth {tones reference} {
    if {[llength $tones] < 2} {
        error "tone sweep needs two or more tones, got [llength $tones]"
    }
    foreach tone $tones {
        if {[llength $tone] != 2} {
            error "tone '$tone' is not a frequency and a magnitude"
        }
        meas::CheckNumbers "tone" $tone
    }
    set sorted [lsort -real -index 0 $tones]
    set freqs [lmap tone $sorted {lindex $tone 0}]
    set mags [lmap tone $sorted {lindex $tone 1}]
    if {[llength [lsort -unique -real $freqs]] != [llength $freqs]} {
        error "tone sweep lists a frequency twice"
    }
    set found ""
    foreach f $freqs m $mags {
        if {abs($f - $reference) <= 1e-6 * $reference} {
            set found $m
        }
    }
    if {$found eq ""} {
        error "tone sweep has no tone at the reference frequency $reference Hz"
    }
    return [meas::bandwidth $freqs $mags $found]
}

# Levels of a step that starts at time start: the value just before it
# (base), the value at the end of the trace (settled) and the delay to its
# first crossing of half way (latency). The trace's last quarter after the
# step must stay within tolerance of the settled value, as a share of the
# step, or the step has not settled.
proc meas::step_levels {times values start {tolerance 1e-3}} {
    meas::CheckNumbers "step trace" $values
    set before [lsearch -sorted -real -bisect $times $start]
    if {$before < 0 || $before >= [llength $times] - 2} {
        error "step at $start is not inside the trace"
    }
    if {[lindex $times $before] == $start} {
        incr before -1
        if {$before < 0} {
            error "step at $start leaves no sample before it"
        }
    }
    set base [lindex $values $before]
    set settled [lindex $values end]
    set step [expr {$settled - $base}]
    if {$step == 0} {
        error "the trace does not step"
    }
    set from [expr {$start + 0.75 * ([lindex $times end] - $start)}]
    foreach t $times value $values {
        if {$t >= $from && abs($value - $settled) > $tolerance * abs($step)} {
            error "step has not settled: [expr {$value - $base}] at $t against\
                   $step at the end"
        }
    }
    set half [expr {$base + 0.5 * $step}]
    for {set i $before} {$i < [llength $times] - 1} {incr i} {
        set v0 [expr {([lindex $values $i] - $half) / $step}]
        set v1 [expr {([lindex $values [expr {$i + 1}]] - $half) / $step}]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times $i]
            set t1 [lindex $times [expr {$i + 1}]]
            set crossing [expr {$t0 + (-$v0) / ($v1 - $v0) * ($t1 - $t0)}]
            return [dict create base $base settled $settled step $step \
                latency [expr {$crossing - $start}]]
        }
    }
    error "step never crosses half way"
}

# Vertical eye opening of a bit pattern, as a share of the step. Bit n is
# sampled at first + n ui + latency + phase, for each phase of the list, and
# the opening at a phase is the lowest sampled one less the highest sampled
# zero, both over the step from base. Returns a dict of opening and phase at
# the best phase (the first of equals), and the openings at every phase.
proc meas::eye_opening {times values bits first ui latency base step phases} {
    if {[llength $bits] == 0 || [llength $phases] == 0} {
        error "eye needs bits and phases"
    }
    if {$step == 0} {
        error "eye needs a non-zero step"
    }
    if {$ui <= 0} {
        error "eye needs a positive unit interval, got $ui"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' is neither 0 nor 1"
        }
    }
    if {0 ni $bits || 1 ni $bits} {
        error "eye needs both ones and zeros in the pattern"
    }
    meas::CheckNumbers "eye trace" $values
    set openings {}
    set best ""
    foreach phase $phases {
        set lowest_one ""
        set highest_zero ""
        set n 0
        foreach bit $bits {
            set t [expr {$first + $n * $ui + $latency + $phase}]
            set level [expr {([meas::trace_at $times $values $t] - $base) / $step}]
            if {$bit} {
                if {$lowest_one eq "" || $level < $lowest_one} {
                    set lowest_one $level
                }
            } elseif {$highest_zero eq "" || $level > $highest_zero} {
                set highest_zero $level
            }
            incr n
        }
        set opening [expr {$lowest_one - $highest_zero}]
        lappend openings $opening
        if {$best eq "" || $opening > [dict get $best opening]} {
            set best [dict create opening $opening phase $phase]
        }
    }
    dict set best openings $openings
    return $best
}

# One trace per bit for an eye diagram: the samples within one unit interval
# either side of bit n's sampling instant, first + n ui + latency + phase,
# as pairs of time from the window's start and value.
proc meas::eye_traces {times values count first ui latency phase} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "eye traces need a trace of two or more samples with one value per time"
    }
    set traces {}
    for {set n 0} {$n < $count} {incr n} {
        set centre [expr {$first + $n * $ui + $latency + $phase}]
        set from [expr {$centre - $ui}]
        set to [expr {$centre + $ui}]
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error "the window of bit $n ($from to $to) is outside the trace"
        }
        set trace {}
        set i [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
        for {} {$i < [llength $times]} {incr i} {
            set t [lindex $times $i]
            if {$t > $to} break
            if {$t >= $from} {
                lappend trace [list [expr {$t - $from}] [lindex $values $i]]
            }
        }
        lappend traces $trace
    }
    return $traces
}

# Fit of a degenerated square law to a DC sweep of a source's current against
# its drive (Vsg, from the supply to the gate), over the points whose current
# lies between from and to:
#   drive = vt + sqrt(2 I / beta) + rs I
# which is I = beta/2 (drive - vt - I rs)^2 solved for the drive, and is
# linear in vt, sqrt(2/beta) and rs. Returns a dict of vt (V), beta (A/V^2),
# rs (Ohm), the number of points and the largest error in drive (V).
proc meas::source_law {drives currents from to} {
    if {[llength $drives] != [llength $currents]} {
        error "source law needs one current per drive ([llength $drives] drives,\
               [llength $currents] currents)"
    }
    meas::CheckNumbers "drive" $drives
    meas::CheckNumbers "source current" $currents
    if {!($from > 0 && $from < $to)} {
        error "source law's current range must be positive and rise (got $from to $to)"
    }

    # sums of the normal equations, with the current scaled to the range's top
    set basis {}
    set sums [lrepeat 3 [lrepeat 3 0.0]]
    set targets [lrepeat 3 0.0]
    set points 0
    foreach drive $drives current $currents {
        if {$current < $from || $current > $to} continue
        set x [expr {$current / $to}]
        set row [list 1.0 [expr {sqrt($x)}] $x]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset sums $i $j [expr {[lindex $sums $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset targets $i [expr {[lindex $targets $i] + [lindex $row $i] * $drive}]
        }
        lappend basis [list $row $drive]
        incr points
    }
    if {$points < 3} {
        error "source law needs three or more points between $from and $to A, got $points"
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $sums $i $k]) > abs([lindex $sums $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $sums $pivot $k]) < 1e-12 * $points} {
            error "source law fit is singular; the sweep holds too narrow a range of current"
        }
        if {$pivot != $k} {
            set swap [lindex $sums $k]
            lset sums $k [lindex $sums $pivot]
            lset sums $pivot $swap
            set swap [lindex $targets $k]
            lset targets $k [lindex $targets $pivot]
            lset targets $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $sums $i $k] / [lindex $sums $k $k]}]
            for {set j $k} {$j < 3} {incr j} {
                lset sums $i $j [expr {[lindex $sums $i $j] - $factor * [lindex $sums $k $j]}]
            }
            lset targets $i [expr {[lindex $targets $i] - $factor * [lindex $targets $k]}]
        }
    }
    set solution [lrepeat 3 0.0]
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $targets $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $sums $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $sums $i $i]}]
    }
    lassign $solution vt root slope
    if {$root <= 0} {
        error "the sweep is not a square law between $from and $to A\
               (fitted sqrt(2 I/beta) term $root V at the range's top)"
    }
    if {$slope < 0} {
        error "the sweep gives a negative degeneration between $from and $to A\
               ([expr {$slope / $to}] Ohm)"
    }

    set worst 0.0
    foreach point $basis {
        lassign $point row drive
        set fitted [expr {$vt + $root * [lindex $row 1] + $slope * [lindex $row 2]}]
        if {abs($fitted - $drive) > abs($worst)} {
            set worst [expr {$fitted - $drive}]
        }
    }
    return [dict create vt $vt beta [expr {2.0 * $to / ($root * $root)}] \
        rs [expr {$slope / $to}] points $points worst $worst]
}

# Time constant of a decay that follows a step: from the trace's largest
# excursion on, the points whose value lies between upper and lower times
# that excursion, fitted as ln(value) against time. Returns a dict of tau (in
# the trace's unit of time), the excursion, the number of points and the
# largest error of the fit as a share of the value.
proc meas::decay_constant {times values upper lower} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "decay needs three or more samples and one value per time\
               ([llength $times] times, [llength $values] values)"
    }
    meas::CheckNumbers "decay trace" $times
    meas::CheckNumbers "decay trace" $values
    if {!(0 < $lower && $lower < $upper && $upper < 1)} {
        error "decay's window must lie between 0 and 1 and rise (got $lower to $upper)"
    }
    set top 0
    set i 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $top])} {
            set top $i
        }
        incr i
    }
    set peak [lindex $values $top]
    if {$peak == 0} {
        error "the trace does not move"
    }

    set points {}
    foreach t [lrange $times $top end] value [lrange $values $top end] {
        set share [expr {$value / $peak}]
        if {$share <= $upper && $share >= $lower} {
            lappend points [list $t [expr {log($share)}]]
        }
    }
    if {[llength $points] < 3} {
        error "decay needs three or more points between $lower and $upper of its excursion,\
               got [llength $points]"
    }
    set n [llength $points]
    set st 0.0
    set sy 0.0
    set stt 0.0
    set sty 0.0
    foreach point $points {
        lassign $point t y
        set st [expr {$st + $t}]
        set sy [expr {$sy + $y}]
        set stt [expr {$stt + $t * $t}]
        set sty [expr {$sty + $t * $y}]
    }
    set slope [expr {($n * $sty - $st * $sy) / ($n * $stt - $st * $st)}]
    if {$slope >= 0} {
        error "the trace does not decay after its excursion"
    }
    set intercept [expr {($sy - $slope * $st) / $n}]
    set worst 0.0
    foreach point $points {
        lassign $point t y
        set error [expr {exp($intercept + $slope * $t - $y) - 1.0}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [dict create tau [expr {-1.0 / $slope}] peak $peak points $n worst $worst]
}
