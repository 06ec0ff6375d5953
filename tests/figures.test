# Figures table written from run logs

set script [file join $root doc figures.tcl]
set figures {{linear_ua {Linear range (uA)}} {recovery_ns {Recovery (ns)}}}

proc write_file {path text} {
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

proc table_for {args} {
    global script scratch figures
    set target [file join $scratch target.md]
    write_file $target "before\n<!-- figures of case: begin (written by doc/figures.tcl) -->\nold\n<!-- figures of case: end -->\nafter\n"
    exec tclsh $script $target case $figures {*}$args
    return [read_file $target]
}

proc row_of {text heading} {
    foreach line [split $text \n] {
        if {[string match "| $heading |*" $line]} {
            return [lmap cell [split [string trim $line |] |] {string trim $cell}]
        }
    }
    error "no row $heading"
}

test figures-by-corner {
    set text [table_for tt=[file join $cases figures_tt.log] ss=[file join $cases figures_ss.log]]
    expect_equal [row_of $text {Linear range (uA)}] {{Linear range (uA)} 12.5 60} "corners in the order given"
    expect_equal [row_of $text {Recovery (ns)}] {{Recovery (ns)} 140.2 210} "last value printed"
    expect_equal [string match "before\n*after\n" $text] 1 "text outside the markers"
    expect_equal [string first old $text] -1 "old table replaced"
}

test figures-order-given {
    set text [table_for ss=[file join $cases figures_ss.log] tt=[file join $cases figures_tt.log]]
    expect_equal [row_of $text {Linear range (uA)}] {{Linear range (uA)} 60 12.5}
}

test figures-missing-figure {
    set log [file join $scratch short.log]
    write_file $log "linear_ua = 3\n"
    expect_error {table_for tt=$log} {*prints no recovery_ns*}
}

test figures-garbled-figure {
    set log [file join $scratch garbled.log]
    write_file $log "linear_ua = 3\nrecovery_ns = soon\n"
    expect_error {table_for tt=$log} {*no number*}
}

test figures-missing-log {
    expect_error {table_for tt=[file join $scratch none.log]} {*cannot read*}
}
