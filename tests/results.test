# Results table written from a values file

set script [file join $root doc results.tcl]
set limits [file join $cases results_limits.toml]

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

proc table_for {values} {
    global script limits scratch
    set target [file join $scratch target.md]
    write_file $target "before\n<!-- results of case: begin (written by doc/results.tcl) -->\nold\n<!-- results of case: end -->\nafter\n"
    exec tclsh $script $values case $target "schematic" $limits
    return [read_file $target]
}

proc row_of {text name} {
    foreach line [split $text \n] {
        if {[string match "| $name |*" $line]} {
            return [lmap cell [split [string trim $line |] |] {string trim $cell}]
        }
    }
    error "no row $name"
}

test results-worst-per-corner {
    set text [table_for [file join $cases results_values.csv]]
    expect_equal [lrange [row_of $text margin] 2 3] {52.5 48} "worst sample at each corner"
    expect_equal [lindex [row_of $text margin] 5] 48 "worst of all"
    expect_equal [lindex [row_of $text error] 5] 7.5 "an error's worst is its largest"
    expect_equal [lindex [row_of $text gain] 5] 8.3 "nearest bound, relative to it"
    expect_equal [lindex [row_of $text slack] 5] 0.12 "a lone lower bound of zero is judged by the least"
    expect_equal [string match "before\n*after\n" $text] 1 "text outside the markers"
    expect_equal [string first old $text] -1 "old table replaced"
}

test results-worst-both-orders {
    set lines [split [string trim [read_file [file join $cases results_values.csv]]] \n]
    set reversed [file join $scratch reversed.csv]
    write_file $reversed [join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n]\n
    set text [table_for $reversed]
    expect_equal [lindex [row_of $text margin] end-2] 48 "worst of all, reversed"
    expect_equal [lindex [row_of $text gain] end-2] 8.3 "gain, reversed"
    expect_equal [lindex [row_of $text slack] end-2] 0.12 "slack, reversed"
}

test results-netlist-per-row {
    set target [file join $scratch target.md]
    write_file $target "<!-- results of case: begin (written by doc/results.tcl) -->\n<!-- results of case: end -->\n"
    exec tclsh $script [file join $cases results_values.csv] case $target {{core extracted} {slack=placed and routed}} $limits
    set text [read_file $target]
    expect_equal [lindex [row_of $text slack] end-1] "placed and routed"
    expect_equal [lindex [row_of $text gain] end-1] "core extracted"
}

test results-schematic-run-named {
    set values [file join $scratch schematic.csv]
    write_file $values "row,where,value,unit,netlist\ngain,tt,10.0,kOhm,schematic\nmargin,tt,50.0,deg,configured\n"
    set target [file join $scratch target.md]
    write_file $target "<!-- results of case: begin (written by doc/results.tcl) -->\n<!-- results of case: end -->\n"
    exec tclsh $script $values case $target {{core extracted}} $limits
    set text [read_file $target]
    expect_equal [lindex [row_of $text gain] end-1] schematic "a row that ran a schematic"
    expect_equal [lindex [row_of $text margin] end-1] "core extracted" "a row on the layouts"
}

test results-missed-row {
    set values [file join $scratch missed.csv]
    write_file $values "row,where,value,unit,netlist\nmargin,tt,44.0,deg,schematic\n"
    expect_equal [lindex [row_of [table_for $values] margin] end] missed
}

test results-garbled-value {
    set values [file join $scratch garbled.csv]
    write_file $values "row,where,value,unit,netlist\nmargin,tt,nan?,deg,schematic\n"
    expect_error {table_for $values} {*has no number*}
}

test results-unknown-row {
    set values [file join $scratch unknown.csv]
    write_file $values "row,where,value,unit,netlist\nspeed,tt,3,ns,schematic\n"
    expect_error {table_for $values} {*in no configuration*}
}

test results-cut-file {
    set values [file join $scratch cut.csv]
    write_file $values "row,where,value,unit,netlist\nmargin,tt\n"
    expect_error {table_for $values} {*unreadable line*}
}

test results-no-markers {
    set target [file join $scratch plain.md]
    write_file $target "no markers here\n"
    expect_error {exec tclsh $script [file join $cases results_values.csv] case $target schematic $limits} {*no markers*}
}

test results-unmeasured-row {
    set values [file join $scratch partial.csv]
    write_file $values "row,where,value,unit,netlist\nmargin,tt,50.0,deg,schematic\n"
    set text [table_for $values]
    expect_equal [lindex [row_of $text gain] end] "not measured"
    expect_equal [lindex [row_of $text margin] end] met
}

test results-statistic-rows {
    set values [file join $scratch statistic.csv]
    write_file $values "row,where,value,unit,netlist\nerror,\"tt, 3sigma of 8 samples\",1.5,%,layout\nerror,\"tt, 3sigma of 8 samples\",3.5,%,layout\nerror,\"slow, 3sigma of 8 samples\",4.0,%,layout\n"
    set text [table_for $values]
    expect_equal [string match "*| Row | Limit | tt | slow | Worst |*" $text] 1 "corner names without the statistic"
    expect_equal [lrange [row_of $text error] 2 4] {3.5 4 4} "each corner's bounds of the statistic"
}
