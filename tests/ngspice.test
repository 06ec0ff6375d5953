# ngspice runs that must not pass

# ngspice exits non-zero here
test ngspice-unknown-cell {
    expect_error {run_case unknown_cell.sp} "*unknown subckt*"
}

# ngspice exits 0 here, so only the log tells
test ngspice-failed-write {
    expect_error {run_case missing_vector.sp} "*Error during 'write'*"
}

test ngspice-clean-run {
    run_case rc_lowpass.sp
    set channel [open [file join $scratch rc_lowpass.log]]
    set log [read $channel]
    close $channel
    expect_equal [ngspice::errors $log] "" "error lines"
}

test ngspice-error-lines {
    set log "Note: fine\nWarning: singular matrix:  check node x\nErrors = 0\nError: unknown subckt: x1\n"
    expect_equal [ngspice::errors $log] {{Error: unknown subckt: x1}}
    expect_equal [ngspice::errors "doAnalyses: TRAN:  Timestep too small\n"] {{doAnalyses: TRAN:  Timestep too small}}
}
