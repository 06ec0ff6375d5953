# Stage poles, noise fit, tone sweep, step and eye of the model bench

set pi [expr {acos(-1.0)}]

# log grid from f1 to f2, per points a decade
proc grid {f1 f2 per} {
    set freqs {}
    set count [expr {int(round($per * log10($f2 / $f1)))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$f1 * 10 ** (double($k) / $per)}]
    }
    return $freqs
}

test model-trace-at {
    expect_near [meas::trace_at {0.0 1.0 3.0} {2.0 4.0 0.0} 2.0] 2.0 1e-12 "between samples"
    expect_near [meas::trace_at {0.0 1.0 3.0} {2.0 4.0 0.0} 3.0] 0.0 1e-12 "last sample"
    expect_error {meas::trace_at {0.0 1.0} {2.0 4.0} 1.5} "*outside the trace*"
    expect_error {meas::trace_at {0.0 1.0} {2.0} 0.5} "*one value per time*"
}

# gain 10 and a pole at 100 MHz, read from 1 MHz
test model-stage-pole {
    set freqs [grid 1e5 1e10 40]
    set mags [lmap f $freqs {expr {10.0 / sqrt(1 + ($f / 100e6) ** 2)}}]
    lassign [meas::stage_pole $freqs $mags 1e6] gain pole
    expect_near $gain 10.0 1e-3 "gain"
    expect_near $pole 100e6 0.005 "pole"
}

# Stage A: a coupling corner at 160 kHz below the 5 MHz reference, a pole at
# 170 MHz, and feedthrough that lifts the ratio again above 3 GHz. The pole
# is the first fall above the reference, not the last one.
test model-stage-pole-first-fall {
    set freqs [grid 1e5 3e10 40]
    set mags [lmap f $freqs {
        set high [expr {($f / 160e3) / sqrt(1 + ($f / 160e3) ** 2)}]
        expr {0.8 * $high / sqrt(1 + ($f / 170e6) ** 2) + 0.8 * $f / 3e10}
    }]
    lassign [meas::stage_pole $freqs $mags 5e6] gain pole
    expect_near $gain 0.8 0.005 "gain at 5 MHz"
    if {$pole < 150e6 || $pole > 200e6} {
        error "pole is $pole, not the first fall near 170 MHz"
    }
}

test model-stage-pole-bad-input {
    set freqs [grid 1e5 1e8 20]
    set flat [lrepeat [llength $freqs] 2.0]
    expect_error {meas::stage_pole $freqs $flat 1e6} "*never falls*"
    expect_error {meas::stage_pole $freqs [lrepeat [llength $freqs] 0.0] 1e6} "*not positive*"
    expect_error {meas::stage_pole $freqs [lreplace $flat 3 3 abc] 1e6} "*not a number*"
    expect_error {meas::stage_pole [lrange $freqs 1 end] $flat 1e6} "*one value per frequency*"
}

# S = W^2 + (K f)^2 with W = 1.3 pA/rtHz and K = 9e-20 A/Hz^1.5
test model-noise-fit-exact {
    set freqs [grid 1e3 40e6 100]
    set density [lmap f $freqs {expr {sqrt(1.3e-12 ** 2 + (9e-20 * $f) ** 2)}}]
    set fit [meas::noise_fit $freqs $density 1e6 35e6]
    expect_near [dict get $fit white] 1.3e-12 1e-6 "white"
    expect_near [dict get $fit rise] 9e-20 1e-6 "rise"
    expect_within [dict get $fit worst_db] 0.0 1e-6 "largest error in dB"
    expect_equal [dict get $fit points] 155 "points from 1 to 35 MHz"
}

# Flicker noise below the band leaves the fit alone, and shows in the
# error over the whole band as the fit lying below the data.
test model-noise-fit-flicker {
    set freqs [grid 1e3 40e6 100]
    set density [lmap f $freqs {expr {sqrt(1.3e-12 ** 2 * (1 + 3e4 / $f) + (9e-20 * $f) ** 2)}}]
    set fit [meas::noise_fit $freqs $density 1e6 35e6]
    expect_near [dict get $fit white] 1.3e-12 0.02 "white"
    expect_near [dict get $fit rise] 9e-20 0.02 "rise"
    if {abs([dict get $fit worst_db]) > 0.2} {
        error "largest error in the band is [dict get $fit worst_db] dB"
    }
    set whole [meas::noise_fit_error $freqs $density [dict get $fit white] [dict get $fit rise] 1e3 35e6]
    expect_within $whole [expr {-10 * log10(31.0)}] 0.1 "error at 1 kHz"
}

# twice the power is -3.01 dB, half of it +3.01 dB
test model-noise-fit-error-sign {
    set freqs {1e6 2e6 4e6}
    set density [lmap f $freqs {expr {sqrt(2.0) * 1e-12}}]
    expect_within [meas::noise_fit_error $freqs $density 1e-12 0.0 1e6 4e6] -3.0103 1e-3 "fit below"
    set density [lmap f $freqs {expr {1e-12 / sqrt(2.0)}}]
    expect_within [meas::noise_fit_error $freqs $density 1e-12 0.0 1e6 4e6] 3.0103 1e-3 "fit above"
    expect_error {meas::noise_fit_error $freqs $density 1e-12 0.0 5e6 6e6} "*no point*"
}

test model-noise-fit-bad-input {
    set freqs [grid 1e6 40e6 100]
    set density [lmap f $freqs {expr {sqrt(1e-24 + (9e-20 * $f) ** 2)}}]
    expect_error {meas::noise_fit $freqs $density 35e6 1e6} "*must rise*"
    expect_error {meas::noise_fit $freqs $density 1e6 1.04e6} "*three or more points*"
    expect_error {meas::noise_fit $freqs [lreplace $density 5 5 -1e-12] 1e6 35e6} "*not positive*"
    expect_error {meas::noise_fit $freqs [lreplace $density 5 5 nope] 1e6 35e6} "*not a number*"
    # a density that falls has no such shape
    set falling [lmap f $freqs {expr {1e-12 * sqrt(1e6 / $f)}}]
    expect_error {meas::noise_fit $freqs $falling 1e6 35e6} "*does not have the shape*"
}

# one pole at 40 MHz, as tones of 40 a decade from 1 MHz
test model-tone-bandwidth {
    set tones [lmap f [grid 1e6 300e6 40] {list $f [expr {1e4 / sqrt(1 + ($f / 40e6) ** 2)}]}]
    expect_near [meas::tone_bandwidth $tones 1e6] 40e6 0.002 "-3 dB point"
    expect_near [meas::tone_bandwidth [lreverse $tones] 1e6] 40e6 0.002 "-3 dB point, tones reversed"
}

# The reference is the 1 MHz tone, not the largest or the first one.
test model-tone-bandwidth-reference {
    set tones [lmap f [grid 1e5 300e6 40] {
        list $f [expr {1e4 * ($f / 1e5) / sqrt(1 + ($f / 1e5) ** 2) / sqrt(1 + ($f / 40e6) ** 2)}]
    }]
    set at_reference [expr {10.0 / sqrt(101.0) / sqrt(1 + (1.0 / 40.0) ** 2)}]
    set expected [expr {40e6 * sqrt(2.0 / $at_reference ** 2 - 1)}]
    expect_near [meas::tone_bandwidth $tones 1e6] $expected 0.001 "-3 dB point over the 1 MHz tone"
}

test model-tone-bandwidth-bad-input {
    set tones [lmap f [grid 1e6 300e6 10] {list $f [expr {1.0 / sqrt(1 + ($f / 40e6) ** 2)}]}]
    expect_error {meas::tone_bandwidth [lrange $tones 1 end] 1e6} "*no tone at the reference*"
    expect_error {meas::tone_bandwidth [linsert $tones 3 [lindex $tones 3]] 1e6} "*twice*"
    expect_error {meas::tone_bandwidth [lreplace $tones 2 2 {2e6 x}] 1e6} "*not a number*"
    expect_error {meas::tone_bandwidth [lreplace $tones 2 2 {2e6}] 1e6} "*not a frequency and a magnitude*"
    expect_error {meas::tone_bandwidth [lrange $tones 0 0] 1e6} "*two or more tones*"
    expect_error {meas::tone_bandwidth [lrange $tones 0 5] 1e6} "*still above*"
}

# first-order step of 20 mV from 0.62 V at t = 0 with tau = 5 ns: half way
# at tau ln 2
proc exponential {height {tau 5.0} {end 400.0}} {
    set times {}
    set values {}
    for {set k -200} {$k * 0.05 <= $end} {incr k} {
        set t [expr {$k * 0.05}]
        lappend times $t
        lappend values [expr {$t <= 0 ? 0.62 : 0.62 + $height * (1 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

test model-step-levels {
    lassign [exponential 0.02] times values
    set levels [meas::step_levels $times $values 0.0]
    expect_near [dict get $levels base] 0.62 1e-9 "base"
    expect_near [dict get $levels step] 0.02 1e-9 "step"
    expect_near [dict get $levels latency] [expr {5.0 * log(2)}] 0.002 "latency"

    lassign [exponential -0.02] times values
    set levels [meas::step_levels $times $values 0.0]
    expect_near [dict get $levels step] -0.02 1e-9 "falling step"
    expect_near [dict get $levels latency] [expr {5.0 * log(2)}] 0.002 "latency of the falling step"
}

test model-step-levels-bad-input {
    lassign [exponential 0.02 50.0 200.0] times values
    expect_error {meas::step_levels $times $values 0.0} "*not settled*"
    lassign [exponential 0.0] times values
    expect_error {meas::step_levels $times $values 0.0} "*does not step*"
    lassign [exponential 0.02] times values
    expect_error {meas::step_levels $times $values 500.0} "*not inside the trace*"
    expect_error {meas::step_levels $times [lreplace $values 9 9 oops] 0.0} "*not a number*"
}

# A made-up eye: UI 10 ns, latency 3 ns, first bit at 0. Each bit's level
# strays from its ideal by 0.03 per ns from the best phase at 4 ns, one
# given one sits 0.1 low and one given zero 0.05 high, so the best opening
# is 0.85 of the step.
proc eye_trace {bits low_one high_zero base step} {
    set times {}
    set values {}
    set count [llength $bits]
    for {set k -400} {$k * 0.05 <= ($count + 2) * 10.0} {incr k} {
        set t [expr {$k * 0.05}]
        set n [expr {int(floor(($t - 3.0) / 10.0))}]
        set phase [expr {$t - 3.0 - 10.0 * $n}]
        set bit [expr {$n < 0 || $n >= $count ? 0 : [lindex $bits $n]}]
        set stray [expr {0.03 * abs($phase - 4.0)}]
        set level [expr {$bit ? 1.0 - $stray : $stray}]
        if {$n == $low_one} {
            set level [expr {$level - 0.1}]
        }
        if {$n == $high_zero} {
            set level [expr {$level + 0.05}]
        }
        lappend times $t
        lappend values [expr {$base + $step * $level}]
    }
    return [list $times $values]
}

set eye_bits {1 0 1 1 0 0 1 0 1 0 0 1}
set eye_phases {}
for {set k 0} {$k < 200} {incr k} {
    lappend eye_phases [expr {$k * 0.05}]
}

test model-eye-opening {
    global eye_bits eye_phases
    # the odd bits early, then late in the pattern
    foreach {low_one high_zero} {0 1 11 10} {
        lassign [eye_trace $eye_bits $low_one $high_zero 0.62 0.02] times values
        set eye [meas::eye_opening $times $values $eye_bits 0.0 10.0 3.0 0.62 0.02 $eye_phases]
        expect_near [dict get $eye opening] 0.85 1e-6 "opening, odd bits $low_one and $high_zero"
        expect_near [dict get $eye phase] 4.0 1e-6 "best phase, odd bits $low_one and $high_zero"
        expect_near [lindex [dict get $eye openings] 0] 0.61 1e-6 "opening at phase 0"
    }
}

# A falling step gives the same share, and a latency off by one bit reads
# the neighbours' levels.
test model-eye-opening-sign-and-latency {
    global eye_bits eye_phases
    lassign [eye_trace $eye_bits 0 1 0.62 -0.02] times values
    set eye [meas::eye_opening $times $values $eye_bits 0.0 10.0 3.0 0.62 -0.02 $eye_phases]
    expect_near [dict get $eye opening] 0.85 1e-6 "opening of a falling eye"
    set eye [meas::eye_opening $times $values $eye_bits 0.0 10.0 13.0 0.62 -0.02 $eye_phases]
    if {[dict get $eye opening] > 0} {
        error "an eye read one bit late is open ([dict get $eye opening])"
    }
}

test model-eye-opening-bad-input {
    global eye_bits eye_phases
    lassign [eye_trace $eye_bits 0 1 0.62 0.02] times values
    expect_error {meas::eye_opening $times $values {1 1 1} 0.0 10.0 3.0 0.62 0.02 $eye_phases} "*both ones and zeros*"
    expect_error {meas::eye_opening $times $values {1 0 2} 0.0 10.0 3.0 0.62 0.02 $eye_phases} "*neither 0 nor 1*"
    expect_error {meas::eye_opening $times $values $eye_bits 0.0 10.0 3.0 0.62 0.0 $eye_phases} "*non-zero step*"
    expect_error {meas::eye_opening $times $values [concat $eye_bits $eye_bits $eye_bits] 0.0 10.0 3.0 0.62 0.02 $eye_phases} "*outside the trace*"
    expect_error {meas::eye_opening $times [lreplace $values 5 5 x] $eye_bits 0.0 10.0 3.0 0.62 0.02 $eye_phases} "*not a number*"
    expect_error {meas::eye_opening $times $values {} 0.0 10.0 3.0 0.62 0.02 $eye_phases} "*needs bits*"
}

test model-eye-traces {
    global eye_bits
    lassign [eye_trace $eye_bits 0 1 0.62 0.02] times values
    set traces [meas::eye_traces $times $values [llength $eye_bits] 0.0 10.0 3.0 4.0]
    expect_equal [llength $traces] [llength $eye_bits] "trace count"
    foreach trace $traces bit $eye_bits {
        expect_equal [llength $trace] 401 "points of a trace"
        expect_within [lindex $trace 0 0] 0.0 1e-6 "start of a trace"
        expect_within [lindex $trace end 0] 20.0 1e-6 "end of a trace"
        # the window's centre is the bit's sampling instant
        set level [expr {([lindex $trace 200 1] - 0.62) / 0.02}]
        if {abs($level - $bit) > 0.11} {
            error "the centre of a trace of bit $bit sits at $level of the step"
        }
    }
    expect_error {meas::eye_traces $times $values 20 0.0 10.0 3.0 4.0} "*outside the trace*"
}

# a source of |Vt| 0.45 V, beta 12 mA/V^2 and 3.2 kOhm, swept to 300 uA
proc source_sweep {vt beta rs} {
    set drives {}
    set currents {}
    for {set k 0} {$k <= 150} {incr k} {
        set current [expr {$k * 2e-6}]
        lappend currents $current
        lappend drives [expr {$vt + sqrt(2.0 * $current / $beta) + $rs * $current}]
    }
    return [list $drives $currents]
}

test model-source-law {
    lassign [source_sweep 0.45 12e-3 3.2e3] drives currents
    set law [meas::source_law $drives $currents 9e-6 251e-6]
    expect_near [dict get $law vt] 0.45 1e-6 "threshold"
    expect_near [dict get $law beta] 12e-3 1e-6 "beta"
    expect_near [dict get $law rs] 3.2e3 1e-6 "degeneration"
    expect_equal [dict get $law points] 121 "points from 10 to 250 uA"
    expect_within [dict get $law worst] 0.0 1e-9 "largest error"

    # no degeneration
    lassign [source_sweep 0.5 4e-3 0.0] drives currents
    set law [meas::source_law $drives $currents 10e-6 250e-6]
    expect_near [dict get $law beta] 4e-3 1e-6 "beta without degeneration"
    expect_within [dict get $law rs] 0.0 1e-6 "no degeneration"
}

test model-source-law-bad-input {
    lassign [source_sweep 0.45 12e-3 3.2e3] drives currents
    expect_error {meas::source_law $drives $currents 250e-6 10e-6} "*must be positive and rise*"
    expect_error {meas::source_law $drives $currents 10e-6 13e-6} "*three or more points*"
    expect_error {meas::source_law [lrange $drives 1 end] $currents 10e-6 250e-6} "*one current per drive*"
    expect_error {meas::source_law [lreplace $drives 4 4 x] $currents 10e-6 250e-6} "*not a number*"

    # a drive that falls as the current rises
    set falling [lmap current $currents {expr {1.0 - 1e3 * $current}}]
    expect_error {meas::source_law $falling $currents 10e-6 250e-6} "*negative degeneration*"
}

# A fast rise of 20 ns and a decay of 2 us, sampled every 10 ns
test model-decay-constant {
    set times {}
    set values {}
    for {set k -10} {$k <= 800} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend times $t
        lappend values [expr {$t <= 0 ? 0.0 : 0.02 * (1 - exp(-$t / 20e-9)) * exp(-$t / 2e-6)}]
    }
    set decay [meas::decay_constant $times $values 0.7 0.15]
    expect_near [dict get $decay tau] 2e-6 0.002 "time constant"
    if {[dict get $decay peak] < 0.018 || [dict get $decay peak] > 0.02} {
        error "excursion is [dict get $decay peak]"
    }
    if {abs([dict get $decay worst]) > 0.002} {
        error "largest error of the fit is [dict get $decay worst]"
    }

    # a falling excursion
    set decay [meas::decay_constant $times [lmap value $values {expr {-$value}}] 0.7 0.15]
    expect_near [dict get $decay tau] 2e-6 0.002 "time constant of a falling excursion"
}

test model-decay-constant-bad-input {
    set times {0.0 1.0 2.0 3.0 4.0}
    expect_error {meas::decay_constant $times {0 0 0 0 0} 0.7 0.15} "*does not move*"
    expect_error {meas::decay_constant $times {1.0 0.9 0.8 0.7 0.6} 0.7 0.15} "*three or more points*"
    expect_error {meas::decay_constant $times {1.0 0.5 0.25 0.1} 0.7 0.15} "*one value per time*"
    expect_error {meas::decay_constant $times {1.0 0.5 0.25 0.1 0.05} 0.15 0.7} "*must lie between*"
    expect_error {meas::decay_constant $times {1.0 0.5 y 0.1 0.05} 0.7 0.15} "*not a number*"
}
