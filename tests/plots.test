# What the datasheet plots read from their runs

source [file join $root doc plots.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test plots-chosen-code {
    set log [file join $scratch code.log]
    write_file $log "code  2: zt  9.895 kOhm\nchosen code 2: lowest code\ncf_code = 2\nbw_mhz = 40.12\n"
    expect_equal [plots::chosen_code $log] 2 "chosen code"
    write_file $log "cf_code = 09\n"
    expect_equal [plots::chosen_code $log] 9 "code with a leading zero"
}

test plots-chosen-code-bad-log {
    set log [file join $scratch bad.log]
    write_file $log "chosen code 2: lowest code\nbw_mhz = 40.12\n"
    expect_error {plots::chosen_code $log} "*has no cf_code line"
    write_file $log "cf_code = 2\ncf_code = 3\n"
    expect_error {plots::chosen_code $log} "*has 2 cf_code lines"
    write_file $log "cf_code = 16\n"
    expect_error {plots::chosen_code $log} "*not a code from 0 to 15"
    write_file $log "cf_code = nan\n"
    expect_error {plots::chosen_code $log} "*not a code from 0 to 15"
    expect_error {plots::chosen_code [file join $scratch none.log]} "cannot read *"
}

test plots-eye-traces {
    set eye [file join $scratch eye.txt]
    write_file $eye "0 0.62\n10 0.64\n20 0.64\n\n0 0.64\n10 0.62\n20 0.62\n\n\n"
    set traces [plots::read_eye $eye]
    expect_equal [llength $traces] 2 "traces"
    expect_equal [lindex $traces 1 1] {10 0.62} "second trace's middle point"
}

test plots-eye-bad-file {
    set eye [file join $scratch bad_eye.txt]
    write_file $eye "0 0.62\n10 0.64 0.1\n"
    expect_error {plots::read_eye $eye} "*line 2: expected a time and a level*"
    write_file $eye "0 0.62\n25 0.64\n"
    expect_error {plots::read_eye $eye} "*outside the two unit intervals"
    write_file $eye "0 0.62\n\n0 0.62\n10 0.64\n"
    expect_error {plots::read_eye $eye} "*a trace of one point"
    write_file $eye "\n\n"
    expect_error {plots::read_eye $eye} "*holds no trace"
}

test plots-run-folder {
    file mkdir [file join $scratch out spec trim tt]
    expect_equal [plots::run_folder [file join $scratch out] trim tt] \
        [file join $scratch out spec trim tt] "run folder"
    expect_error {plots::run_folder [file join $scratch out] trim ss_cold} "*holds 0 run folders*"
}
