# The run that made a table, stamped between markers

set script [file join $root doc stamp.tcl]

proc stamped {commit dirty} {
    global script scratch
    set target [file join $scratch stamp.md]
    set channel [open $target w]
    puts -nonewline $channel "before\n<!-- run of case: begin (written by doc/stamp.tcl) -->\nold\n<!-- run of case: end -->\nafter\n"
    close $channel
    exec tclsh $script $target case $commit $dirty
    set channel [open $target r]
    set text [read $channel]
    close $channel
    return $text
}

test stamp-commit {
    expect_equal [stamped 1a2b3c4 0] "before\n<!-- run of case: begin (written by doc/stamp.tcl) -->\nMade at commit 1a2b3c4.\n<!-- run of case: end -->\nafter\n"
    expect_equal [string match "*1a2b3c4, with uncommitted changes.*" [stamped 1a2b3c4 1]] 1 "dirty tree"
}

test stamp-bad-input {
    expect_error {stamped HEAD 0} "*not a commit hash*"
    expect_error {stamped 1a2b3c4 yes} "*must be 0 or 1*"
}
