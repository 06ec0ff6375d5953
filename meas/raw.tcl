# Reader for ngspice ASCII raw files

namespace eval raw {}

# Every plot in the file, in order, as a dict: title, name, flags, complex,
# variables, points and data (variable name to its list of values). A complex
# value is the pair {re im}.
# The next data line as its fields, failing where the file ends early
proc raw::NextLine {path header point points lines count indexName lineName numberName} {
    upvar 1 $indexName index $lineName line $numberName number
    if {$index >= $count} {
        error "raw file $path is truncated: plot '[dict get $header name]'\
               has $point of $points points"
    }
    set line [lindex $lines $index]
    set number [expr {$index + 1}]
    incr index
    return [regexp -all -inline {\S+} $line]
}

proc raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path r]
    fconfigure $channel -translation auto
    set text [::read $channel]
    close $channel

    if {$text eq ""} {
        error "raw file $path is empty"
    }
    # ngspice ends every line with a newline, so a missing one means the
    # file was cut while it was written.
    if {[string index $text end] ne "\n"} {
        error "raw file $path is truncated: its last line is cut"
    }

    set lines [split [string range $text 0 end-1] \n]
    set count [llength $lines]
    set plots {}
    set index 0
    while {$index < $count} {
        if {[string trim [lindex $lines $index]] eq ""} {
            incr index
            continue
        }
        lassign [raw::ParsePlot $path $lines $index] plot index
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

proc raw::ParsePlot {path lines index} {
    set count [llength $lines]
    set header [dict create title "" name "" flags "" variables {} types {}]
    set points -1
    set width -1

    # header
    while 1 {
        if {$index >= $count} {
            error "raw file $path is truncated: header without values"
        }
        set line [lindex $lines $index]
        set number [expr {$index + 1}]
        incr index
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path line $number: unexpected header line '$line'"
        }
        set value [string trim $value]
        switch -- $key {
            Title { dict set header title $value }
            Plotname { dict set header name $value }
            Flags { dict set header flags $value }
            Date - Command - Option - Dimensions {}
            {No. Variables} { set width [raw::Count $path $number $value] }
            {No. Points} { set points [raw::Count $path $number $value] }
            Variables {
                if {$width < 1} {
                    error "raw file $path line $number: variables listed before their count"
                }
                for {set column 0} {$column < $width} {incr column} {
                    if {$index >= $count} {
                        error "raw file $path is truncated: header without values"
                    }
                    set line [lindex $lines $index]
                    set number [expr {$index + 1}]
                    incr index
                    set fields [regexp -all -inline {\S+} $line]
                    if {[llength $fields] < 3 || [lindex $fields 0] ne $column} {
                        error "raw file $path line $number: bad variable line '$line'"
                    }
                    dict lappend header variables [lindex $fields 1]
                    dict lappend header types [lindex $fields 2]
                }
            }
            Values break
            Binary {
                error "raw file $path is binary; set filetype=ascii before write"
            }
            default {
                error "raw file $path line $number: unknown header '$key'"
            }
        }
    }
    if {$width < 1 || $points < 0 || [llength [dict get $header variables]] != $width} {
        error "raw file $path: plot '[dict get $header name]' has an incomplete header"
    }
    if {$points == 0} {
        error "raw file $path: plot '[dict get $header name]' has no points"
    }
    set complex [expr {"complex" in [dict get $header flags]}]

    # values, one point after another, the first line of each led by its index
    set columns [lrepeat $width {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set column 0} {$column < $width} {incr column} {
            while {$index < $count && [string trim [lindex $lines $index]] eq ""} {
                incr index
            }
            set fields [raw::NextLine $path $header $point $points $lines $count index line number]
            if {$column == 0} {
                if {[lindex $fields 0] ne $point} {
                    error "raw file $path line $number: expected point $point, got '$line'"
                }
                set fields [lrange $fields 1 end]
                if {[llength $fields] == 0} {
                    set fields [raw::NextLine $path $header $point $points $lines $count index line number]
                }
            }
            if {[llength $fields] != 1} {
                error "raw file $path line $number: expected one value, got '$line'"
            }
            lset columns $column end+1 [raw::Value $path $number [lindex $fields 0] $complex]
        }
    }

    # the next nonblank line must start another plot
    while {$index < $count && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    if {$index < $count && ![string match {Title:*} [lindex $lines $index]]
            && ![string match {Plotname:*} [lindex $lines $index]]} {
        error "raw file $path line [expr {$index + 1}]: data after the last point\
               of plot '[dict get $header name]'"
    }

    set data [dict create]
    foreach name [dict get $header variables] column $columns {
        if {[dict exists $data $name]} {
            error "raw file $path: plot '[dict get $header name]' lists $name twice"
        }
        dict set data $name $column
    }
    dict set header complex $complex
    dict set header points $points
    dict set header data $data
    return [list $header $index]
}

proc raw::Count {path number text} {
    if {![regexp {^\d+$} $text]} {
        error "raw file $path line $number: bad count '$text'"
    }
    return [scan $text %d]
}

proc raw::Number {path number text} {
    # Tcl would take nan and inf as doubles, and neither is a result.
    if {[regexp -nocase {^[-+]?(nan|inf)} $text]} {
        error "raw file $path line $number: non-finite value '$text'"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "raw file $path line $number: garbled number '$text'"
    }
    return [expr {double($text)}]
}

proc raw::Value {path number text complex} {
    if {!$complex} {
        return [raw::Number $path $number $text]
    }
    set parts [split $text ,]
    if {[llength $parts] != 2} {
        error "raw file $path line $number: garbled complex value '$text'"
    }
    return [list [raw::Number $path $number [lindex $parts 0]] \
                 [raw::Number $path $number [lindex $parts 1]]]
}

# accessors

proc raw::vector {plot name} {
    set data [dict get $plot data]
    if {![dict exists $data $name]} {
        error "plot '[dict get $plot name]' has no vector $name\
               (it has [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

proc raw::real {plot name} {
    set values [raw::vector $plot $name]
    if {![dict get $plot complex]} {
        return $values
    }
    return [lmap value $values {lindex $value 0}]
}

proc raw::magnitude {plot name} {
    set values [raw::vector $plot $name]
    if {![dict get $plot complex]} {
        return [lmap value $values {expr {abs($value)}}]
    }
    return [lmap value $values {
        lassign $value re im
        expr {hypot($re, $im)}
    }]
}

# The plot's independent variable, the first column.
proc raw::scale {plot} {
    return [raw::real $plot [lindex [dict get $plot variables] 0]]
}
