# Counts from a Verilog bench's log

test counts-known {
    set log "full run: pass 1, want 1\nchecks = 750\nfailures = 3\nunknown_outputs = 0\n"
    expect_equal [meas::counts $log {checks failures unknown_outputs}] {checks 750 failures 3 unknown_outputs 0}
}

test counts-names-whole {
    # a name must start its line and be followed by " = "
    set log "decision_failures = 4\nfailures = 1\nfailuresx = 9\n"
    expect_equal [meas::counts $log failures] {failures 1}
}

test counts-bad {
    expect_error {meas::counts "checks = 10\n" {checks failures}} "*no line 'failures = N'*"
    expect_error {meas::counts "failures = 1\nfailures = 0\n" failures} "*printed 2 times*"
    expect_error {meas::counts "failures = x\n" failures} "*not a count*"
    expect_error {meas::counts "failures = -2\n" failures} "*not a count*"
    expect_error {meas::counts "failures = 1.5\n" failures} "*not a count*"
    expect_error {meas::counts "" failures} "*no line*"
}
