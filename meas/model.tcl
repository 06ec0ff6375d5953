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
