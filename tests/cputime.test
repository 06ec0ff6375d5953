# CPU time by bench from a folder of signoff runs

set script [file join $root doc cputime.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A run folder as signoff leaves it: two deck runs of ac, one of them with
# its CPU figure twice, one command run of trim, one fault with one run
proc make_runs {folder} {
    file delete -force $folder
    write_file [file join $folder cfg report.json] {{"checks": {"drc": {"seconds": 12.0}, "lvs": {"seconds": 0}}}}
    write_file [file join $folder cfg spec ac tt run.log] "zt = 1\ncpu_seconds 30.00\n"
    write_file [file join $folder cfg spec ac ss run.log] "cpu_seconds 20.00\ncpu_seconds 10.00\n"
    write_file [file join $folder cfg spec trim tt command.log] "bw_mhz = 40\ncpu_seconds 120.00\n"
    write_file [file join $folder cfg faults slip run spec ac tt run.log] "cpu_seconds 6.00\n"
}

proc table_of {folder ci} {
    global script scratch
    set target [file join $scratch target.md]
    write_file $target "before\n<!-- cpu of ci: begin (written by doc/cputime.tcl) -->\nold\n<!-- cpu of ci: end -->\nafter\n"
    write_file [file join $scratch ci_cpu.txt] $ci
    exec tclsh $script $target $folder [file join $scratch ci_cpu.txt]
    return [read_file $target]
}

proc row_of {text first second} {
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $first && [lindex $cells 1] eq $second} {
            return $cells
        }
    }
    error "no row $first $second"
}

test cputime-by-bench {
    set folder [file join $scratch runs]
    make_runs $folder
    set text [table_of $folder "500 100"]
    expect_equal [row_of $text cfg ac] {cfg ac 2 1.0} "two runs, 60 s"
    expect_equal [row_of $text cfg trim] {cfg trim 1 2.0} "command bench"
    expect_equal [row_of $text cfg {fault slip}] {cfg {fault slip} 1 0.1} "fault runs apart"
    expect_equal [row_of $text cfg {drc 12 s (wall)}] {cfg {drc 12 s (wall)} {} {}} "checks by their wall time"
    expect_equal [lindex [row_of $text all {whole of .ci/run}] 3] 10.0 "user plus system"
    expect_equal [lindex [row_of $text all {builds, layout checks, extraction and signoff itself}] 3] 6.9 "the rest"
    expect_equal [string match "before\n*after\n" $text] 1 "text outside the markers"
}

test cputime-run-without-figure {
    set folder [file join $scratch runs]
    make_runs $folder
    write_file [file join $folder cfg spec ac ff run.log] "zt = 1\n"
    expect_equal [lindex [row_of [table_of $folder "500 100"] cfg ac] 3] {1.0 (1 runs printed no CPU figure)}
}

test cputime-fault-by-layout-check {
    set folder [file join $scratch runs]
    make_runs $folder
    write_file [file join $folder cfg report.json] {{"checks": {"faults": {"items": [{"name": "swap", "status": "pass", "text": "caught by lvs:top/x: 2 nets differ"}]}}}}
    file mkdir [file join $folder cfg faults swap]
    expect_equal [row_of [table_of $folder "500 100"] cfg {fault swap}] {cfg {fault swap} {none, caught by lvs} {}}
    write_file [file join $folder cfg report.json] {{"checks": {"faults": {"items": [{"name": "other", "status": "pass", "text": "caught by lvs"}]}}}}
    expect_error {table_of $folder "500 100"} {*does not say what caught it*}
}

test cputime-bad-input {
    set folder [file join $scratch runs]
    make_runs $folder
    expect_error {table_of $folder "500"} {*user and system seconds*}
    write_file [file join $folder cfg spec ac tt run.log] "cpu_seconds lots\n"
    expect_error {table_of $folder "500 100"} {*not a number*}
    file delete [file join $folder cfg report.json]
    expect_error {table_of $folder "500 100"} {*no report.json*}
    expect_error {table_of [file join $scratch nothing] "500 100"} {*no signoff runs*}
}
