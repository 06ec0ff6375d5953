# Worst-case pick and the Cf trim rule

test pick-min-max {
    expect_equal [meas::pick_worst min {tt 41.2 ss_cold 36.5 ff_hot 48.0}] {ss_cold 36.5}
    expect_equal [meas::pick_worst max {tt 41.2 ss_cold 36.5 ff_hot 48.0}] {ff_hot 48.0}
}

test pick-both-orders {
    expect_equal [meas::pick_worst min {a 2.0 b -1.0}] {b -1.0} "min, smaller last"
    expect_equal [meas::pick_worst min {b -1.0 a 2.0}] {b -1.0} "min, smaller first"
    expect_equal [meas::pick_worst max {a 2.0 b -1.0}] {a 2.0} "max, larger first"
    expect_equal [meas::pick_worst max {b -1.0 a 2.0}] {a 2.0} "max, larger last"
}

test pick-bad-input {
    expect_error {meas::pick_worst min {}} "*no values*"
    expect_error {meas::pick_worst median {a 1}} "*min or max*"
    expect_error {meas::pick_worst max {a 1 b nope}} "*b is not a number*"
}

# rows of code, bandwidth in MHz and peaking in dB
proc table {rows} {
    lmap row $rows {
        lassign $row code bandwidth peaking
        dict create code $code bw [expr {$bandwidth * 1e6}] peaking $peaking
    }
}

proc trim_both_ways {rows} {
    set forward [meas::trim_code [table $rows]]
    set backward [meas::trim_code [table [lreverse $rows]]]
    expect_equal $backward $forward "pick from the reversed table"
    return $forward
}

test trim-primary-lowest-code {
    set rows {
        {0 55.0 2.4}
        {1 48.0 1.3}
        {2 44.0 0.8}
        {3 41.0 0.4}
        {4 38.0 0.1}
    }
    expect_equal [trim_both_ways $rows] {code 2 rule primary}
}

test trim-primary-at-limits {
    expect_equal [trim_both_ways {{5 40.0 1.0} {6 39.9 0.0} {7 45.0 1.01}}] {code 5 rule primary}
}

# nothing reaches 40 MHz at 1 dB, so the widest code at 1.5 dB or less wins
test trim-fallback {
    set rows {
        {0 46.0 2.0}
        {1 43.0 1.4}
        {2 39.0 0.9}
        {3 37.0 0.5}
    }
    expect_equal [trim_both_ways $rows] {code 1 rule fallback}
}

test trim-fallback-tie-goes-low {
    expect_equal [trim_both_ways {{9 38.0 1.2} {4 38.0 1.5} {2 36.0 0.2}}] {code 4 rule fallback}
}

test trim-none-under-limit {
    set rows {
        {0 60.0 3.5}
        {1 55.0 2.1}
        {2 50.0 1.6}
        {3 45.0 1.9}
    }
    expect_equal [trim_both_ways $rows] {code 2 rule least_peaking}
}

test trim-bad-input {
    expect_error {meas::trim_code {}} "*no rows*"
    expect_error {meas::trim_code {{code 1 bw 4e7}}} "*lacks a numeric peaking*"
    expect_error {meas::trim_code [table {{1 40 0.5}}] -maxpeak 2} "*unknown option*"
}
