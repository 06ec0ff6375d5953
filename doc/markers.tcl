# Generated tables go between two marker lines of a Markdown file, which
# the generators below share:
#   <!-- KIND of NAME: begin (written by doc/GENERATOR.tcl) -->
#   <!-- KIND of NAME: end -->

namespace eval markers {}

# A generator sets its own name in generator before it sources this file.
proc fail {message} {
    puts stderr "$::generator: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc markers::replace {target kind name generator table} {
    set begin "<!-- $kind of $name: begin (written by doc/$generator.tcl) -->"
    set end "<!-- $kind of $name: end -->"
    if {[catch {open $target r} channel]} {
        error "cannot read $target"
    }
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$target has no markers for $name"
    }
    set text [string cat [string range $text 0 [expr {$first + [string length $begin]}]] \
        $table [string range $text $last end]]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}
