# Key parameters written from a values file and a report

set script [file join $root doc keys.tcl]
set values [file join $cases keys_values.csv]
set report [file join $cases keys_report.json]
set entries {{gain {Transimpedance}} {current {Supply current}} {figure:core.area_um2 {Area} um2}}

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

proc keys_for {values report entries} {
    global script scratch
    set target [file join $scratch target.md]
    write_file $target "before\n<!-- keys of case: begin (written by doc/keys.tcl) -->\nold\n<!-- keys of case: end -->\nafter\n"
    exec tclsh $script $target case $values $report $entries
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

test keys-least-typical-greatest {
    set text [keys_for $values $report $entries]
    expect_equal [row_of $text Transimpedance] {Transimpedance 8.5 10 11.5 kOhm} "tt is typical, whatever its place"
    expect_equal [row_of $text {Supply current}] {{Supply current} {} 5 {} mA} "one corner only"
    expect_equal [row_of $text Area] {Area {} 54348 {} um2} "figure from the report"
    expect_equal [string match "before\n*after\n" $text] 1 "text outside the markers"
}

test keys-both-orders {
    set lines [split [string trim [read_file $values]] \n]
    set reversed [file join $scratch reversed.csv]
    write_file $reversed [join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n]\n
    expect_equal [row_of [keys_for $reversed $report $entries] Transimpedance] {Transimpedance 8.5 10 11.5 kOhm}
}

test keys-missing-row {
    expect_error {keys_for $values $report {{noise Noise}}} {*has no row noise*}
}

test keys-missing-figure {
    expect_error {keys_for $values $report {{figure:core.width_um Width um}}} {*has no figure*}
}

test keys-garbled-report {
    set garbled [file join $scratch garbled.json]
    write_file $garbled "\{\"figures\": \{\"core.area_um2\": "
    expect_error {keys_for $values $garbled $entries} {*not JSON*}
}

test keys-no-typical {
    set partial [file join $scratch partial.csv]
    write_file $partial "row,where,value,unit,netlist\ngain,ss,11.5,kOhm,layout\n"
    expect_error {keys_for $partial $report {{gain Gain}}} {*no tt value*}
}
