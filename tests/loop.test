# Loop gain by Tian's method and the worst unity crossing

# The loop of tests/cases/tian_loop.sp, in closed form
proc known_loop {f} {
    set low [expr {1000.0 * (1e3 * 1e4 / 11e3) / (1e3 + 1e3 * 1e4 / 11e3)}]
    set size [expr {$low / sqrt((1 + pow($f / 1e3, 2)) * (1 + pow($f / 1e7, 2)))}]
    set phase [expr {-(atan($f / 1e3) + atan($f / 1e7)) * 180 / acos(-1.0)}]
    return [list $size $phase]
}

proc known_crossing {} {
    set low 1e3
    set high 1e8
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [known_loop $middle] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low [expr {180 + [lindex [known_loop $low] 1]}]]
}

proc polar {size degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180}]
    return [list [expr {$size * cos($radians)}] [expr {$size * sin($radians)}]]
}

test loop-known-answer {
    set folder [run_case tian_loop.sp]
    set voltage [lindex [raw::read [file join $folder tian_voltage.raw]] 0]
    set current [lindex [raw::read [file join $folder tian_current.raw]] 0]
    set freqs [raw::scale $voltage]
    set gains [loop::tian [raw::vector $voltage v(in)] [raw::vector $voltage v(gate)] \
                          [raw::vector $current i(vprobe)]]

    set low [lindex $gains 0]
    expect_near [expr {hypot([lindex $low 0], [lindex $low 1])}] [lindex [known_loop 1.0] 0] 0.01 "gain at 1 Hz"
    set crossings [loop::margins $freqs $gains]
    expect_equal [llength $crossings] 1 "number of crossings"
    lassign [known_crossing] frequency margin
    lassign [lindex $crossings 0] found_frequency found_margin
    expect_near $found_frequency $frequency 0.01 "unity-gain frequency"
    expect_within $found_margin $margin 0.5 "phase margin in degrees"
}

# A gain that crosses 0 dB downward twice, with margins of 60 and 30 degrees.
proc two_crossings {first second} {
    set freqs {1 2 3 4 5 6}
    set gains [list [polar 10 -90] [polar 0.5 [expr {$first - 180}]] [polar 0.6 -150] \
                    [polar 2 -140] [polar 0.5 [expr {$second - 180}]] [polar 0.1 -190]]
    return [list $freqs $gains]
}

test loop-worst-crossing-both-orders {
    lassign [two_crossings 60 30] freqs gains
    set crossings [loop::margins $freqs $gains]
    expect_equal [llength $crossings] 2 "number of crossings"
    expect_within [lindex [loop::worst $crossings] 1] [lindex [lindex $crossings 1] 1] 1e-9 "worse crossing second"

    lassign [two_crossings 30 60] freqs gains
    set crossings [loop::margins $freqs $gains]
    expect_within [lindex [loop::worst $crossings] 1] [lindex [lindex $crossings 0] 1] 1e-9 "worse crossing first"
    expect_equal [expr {[lindex [loop::worst $crossings] 1] < [lindex [lindex $crossings 1] 1]}] 1 "the smaller margin wins"
}

test loop-phase-unwrapped {
    # a phase that runs past -180 degrees must not jump back to +180
    set freqs {1 2 3}
    set gains [list [polar 4 -170] [polar 2 -175] [polar 0.5 -195]]
    lassign [lindex [loop::margins $freqs $gains] 0] frequency margin
    expect_within $margin -5.0 1e-6 "margin past -180 degrees"
}

test loop-bad-input {
    expect_error {loop::margins {1 2} {{1 0}}} "*one gain per frequency*"
    expect_error {loop::margins {1 2 3} {{0.5 0} {0.4 0} {0.3 0}}} "*never falls through 0 dB*"
    expect_error {loop::tian {{1 0}} {} {{0 0}}} "*equal, non-empty sweeps*"
    expect_error {loop::worst {}} "*no crossings*"
}
