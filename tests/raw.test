# ngspice ASCII raw reader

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

set good [file join [run_case rc_lowpass.sp] rc_lowpass.raw]
set lines [split [read_file $good] \n]

test raw-ac-plot {
    set plots [raw::read $good]
    expect_equal [llength $plots] 1 "plot count"
    set plot [lindex $plots 0]
    expect_equal [dict get $plot name] "AC Analysis"
    expect_equal [dict get $plot complex] 1 "complex flag"
    expect_equal [dict get $plot variables] {frequency v(out)}
    expect_equal [dict get $plot points] 241 "points"
    set freqs [raw::scale $plot]
    expect_near [lindex $freqs 0] 100 1e-12 "first frequency"
    expect_near [lindex $freqs end] 1e8 1e-12 "last frequency"
    expect_equal [llength [raw::magnitude $plot v(out)]] 241 "magnitudes"
}

test raw-several-plots {
    set path [file join $scratch plots.raw]
    write_file $path [string cat \
        "Title: two plots\nPlotname: Integrated Noise\nFlags: real\n" \
        "No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n" \
        "\t1\ti(b)\tcurrent\nValues:\n 0\t1.5e+00\n\t-2.0e-03\n\n" \
        "Title: two plots\nPlotname: AC Analysis\nFlags: complex\n" \
        "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n" \
        "\t1\tv(out)\tvoltage\nValues:\n" \
        " 0\t1.0e+03,0.0e+00\n\t3.0e+00,4.0e+00\n\n" \
        " 1\t1.0e+04,0.0e+00\n\t-6.0e+00,8.0e+00\n\n"]
    set plots [raw::read $path]
    expect_equal [llength $plots] 2 "plot count"
    lassign $plots noise ac
    expect_equal [raw::vector $noise i(b)] -0.002 "real value"
    expect_equal [raw::vector $ac v(out)] {{3.0 4.0} {-6.0 8.0}} "complex values"
    expect_equal [raw::magnitude $ac v(out)] {5.0 10.0} "magnitudes"
    expect_equal [raw::scale $ac] {1000.0 10000.0} "scale"
    expect_error {raw::vector $ac v(in)} "*has no vector v(in)*"
}

test raw-missing-file {
    expect_error {raw::read [file join $scratch absent.raw]} "*does not exist*"
}

# Drops the last points, as when ngspice dies while writing.
test raw-truncated-points {
    set path [file join $scratch short.raw]
    write_file $path [join [lrange $lines 0 end-31] \n]\n
    expect_error {raw::read $path} "*truncated*"
}

# Ends in the middle of a number.
test raw-truncated-line {
    set path [file join $scratch cut.raw]
    set text [read_file $good]
    write_file $path [string range $text 0 [expr {[string length $text] / 2}]]
    expect_error {raw::read $path} "*truncated*"
}

test raw-garbled-number {
    set path [file join $scratch garbled.raw]
    set text [read_file $good]
    set at [string first "e+02" $text [string first "Values:" $text]]
    write_file $path [string replace $text $at [expr {$at + 3}] "x+02"]
    expect_error {raw::read $path} "*garbled number*"
}

test raw-garbled-complex {
    set path [file join $scratch nocomma.raw]
    set values [lsearch $lines "Values:"]
    set edited [lreplace $lines [expr {$values + 2}] [expr {$values + 2}] "\t-1.0e+00"]
    write_file $path [join $edited \n]
    expect_error {raw::read $path} "*garbled complex value*"
}

test raw-not-finite {
    set path [file join $scratch nan.raw]
    set values [lsearch $lines "Values:"]
    set edited [lreplace $lines [expr {$values + 2}] [expr {$values + 2}] "\tnan,0.0e+00"]
    write_file $path [join $edited \n]
    expect_error {raw::read $path} "*non-finite*"
}

test raw-extra-point {
    set path [file join $scratch extra.raw]
    set text [read_file $good]
    write_file $path "$text 241\t1.0e+09,0.0e+00\n\t1.0e+00,0.0e+00\n"
    expect_error {raw::read $path} "*data after the last point*"
}

test raw-binary {
    set path [file join $scratch binary.raw]
    write_file $path "Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nBinary:\n"
    expect_error {raw::read $path} "*binary*"
}
