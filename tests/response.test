# Midband, -3 dB bandwidth and peaking

set pi [expr {acos(-1.0)}]

# R = 1 kOhm, C = 1.5915 nF
test response-rc-lowpass {
    set plot [lindex [raw::read [file join [run_case rc_lowpass.sp] rc_lowpass.raw]] 0]
    set freqs [raw::scale $plot]
    set mags [raw::magnitude $plot v(out)]
    set corner [expr {1.0 / (2 * $pi * 1e3 * 1.5915e-9)}]

    set midband [meas::value_at $freqs $mags 1e3]
    expect_near $midband 1.0 1e-3 "midband at 1 kHz"
    set bandwidth [meas::bandwidth $freqs $mags $midband]
    expect_near $bandwidth $corner 0.01 "-3 dB frequency"
    expect_within [meas::peaking_db $freqs $mags $midband] 0.0 1e-3 "peaking over the 1 kHz value"
    expect_equal [meas::peaking_db $freqs $mags [lindex $mags 0]] 0.0 "peaking over the DC value"
}

# Q = 2 gives a peak of Q / sqrt(1 - 1/(4 Q^2)), 6.30 dB.
test response-rlc-peaking {
    set plot [lindex [raw::read [file join [run_case rlc_peak.sp] rlc_peak.raw]] 0]
    set freqs [raw::scale $plot]
    set mags [raw::magnitude $plot v(out)]
    set q [expr {sqrt(1e-6 / 1e-9) / 15.8114}]
    set expected [expr {20 * log10($q / sqrt(1 - 1 / (4 * $q * $q)))}]

    set midband [meas::value_at $freqs $mags 1e4]
    expect_near $midband 1.0 1e-3 "low-frequency gain"
    expect_within [meas::peaking_db $freqs $mags $midband] $expected 0.1 "peaking in dB"

    # -3 dB point of the second-order low-pass, from |H|^2 = 1/2
    set w0 [expr {1 / sqrt(1e-6 * 1e-9)}]
    set a [expr {1 - 1 / (2 * $q * $q)}]
    set corner [expr {$w0 * sqrt($a + sqrt($a * $a + 1)) / (2 * $pi)}]
    expect_near [meas::bandwidth $freqs $mags $midband] $corner 0.01 "-3 dB frequency"
}

test response-value-at-log {
    expect_near [meas::value_at {1e3 1e5} {0.0 2.0} 1e4] 1.0 1e-12 "log-midpoint value"
    expect_near [meas::value_at {1e3 1e4 1e5} {5.0 7.0 9.0} 1e5] 9.0 1e-12 "end value"
    expect_error {meas::value_at {1e3 1e4} {1.0 2.0} 2e4} "*outside the sweep*"
    expect_error {meas::value_at {1e4 1e3} {1.0 2.0} 2e3} "*rising*"
}

# A band-pass has an upward and a downward crossing; only the upper edge counts.
test response-bandpass-last-crossing {
    set freqs {}
    set mags {}
    set low 1e2
    set high 1e7
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {10 ** ($k / 20.0)}]
        lappend freqs $f
        lappend mags [expr {($f / $low) / sqrt((1 + ($f / $low) ** 2) * (1 + ($f / $high) ** 2))}]
    }
    set midband [meas::value_at $freqs $mags 3e4]
    set bandwidth [meas::bandwidth $freqs $mags $midband]
    expect_near $bandwidth 1e7 0.01 "upper edge"
}

# A dip below -3 dB followed by recovery must not end the search early.
test response-dip-then-rolloff {
    set freqs {1e5 1e6 2e6 4e6 1e7 2e7 4e7 1e8}
    set mags  {1.0 1.0 0.6 1.0 1.0 0.9 0.5 0.1}
    set bandwidth [meas::bandwidth $freqs $mags 1.0]
    if {$bandwidth < 2e7 || $bandwidth > 4e7} {
        error "bandwidth $bandwidth is not the last crossing, between 20 and 40 MHz"
    }
}

test response-no-crossing {
    expect_error {meas::bandwidth {1e5 1e6 1e7} {1.0 0.9 0.8} 1.0} "*still above*"
    expect_error {meas::bandwidth {1e5 1e6 1e7} {0.1 0.2 0.9} 1.0} "*still above*"
    expect_error {meas::bandwidth {1e5 1e6 1e7} {0.5 0.4 0.3} 1.0} "*never falls*"
}

test response-peaking-at-edge {
    expect_within [meas::peaking_db {1e5 1e6 1e7} {1.0 1.0 2.0} 1.0] 6.0206 1e-3 "edge peak"
    expect_equal [meas::peaking_db {1e5 1e6 1e7} {1.0 0.9 0.5} 1.0] 0.0 "no peak"
}

# A band-pass from 20 kHz to 10 MHz: the corner below 1 MHz is the lower edge,
# and a dip above the reference is not taken.
test response-corner-below {
    set freqs {}
    set mags {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {100.0 * 10 ** ($k / 20.0)}]
        lappend freqs $f
        lappend mags [expr {($f / 20e3) / sqrt((1 + ($f / 20e3) ** 2) * (1 + ($f / 10e6) ** 2))}]
    }
    set midband [meas::value_at $freqs $mags 1e6]
    set expected [expr {20e3 / sqrt(2.0 / $midband ** 2 - 1)}]
    expect_near [meas::corner_below $freqs $mags $midband 1e6] $expected 0.005 "lower edge"
    expect_near [meas::corner_below $freqs $mags 1.0 1e6] 20e3 0.005 "lower edge over the passband"
    expect_error {meas::corner_below $freqs $mags $midband 1e9} "*outside the sweep*"
    expect_error {meas::corner_below $freqs $mags 0.0 1e6} "*positive reference*"
    set flat [lrepeat [llength $freqs] 1.0]
    expect_error {meas::corner_below $freqs $flat 1.0 1e6} "*stays above*"
}
