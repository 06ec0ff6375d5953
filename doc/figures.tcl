# Table of a bench's printed figures by corner, from its run logs, written
# between two marker lines of a Markdown file
#
#   tclsh doc/figures.tcl FILE NAME FIGURES CORNER=LOG...
#
# FIGURES is a Tcl list of {name heading} pairs. Each figure is the last
# "name = number" line of the corner's log, and every figure must be there.

set generator figures
source [file join [file dirname [file normalize [info script]]] markers.tcl]

proc figure {text name path} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*\$" $text]
    if {[llength $found] == 0} {
        fail "$path prints no $name"
    }
    set value [lindex $found end]
    if {![string is double -strict $value]} {
        fail "$name in $path is no number: $value"
    }
    return $value
}

if {$argc < 4} {
    fail "usage: tclsh doc/figures.tcl FILE NAME FIGURES CORNER=LOG..."
}
lassign $argv target name figures
if {[catch {llength $figures}] || [llength $figures] == 0} {
    fail "no figures named"
}

set corners {}
foreach pair [lrange $argv 3 end] {
    if {![regexp {^([^=]+)=(.+)$} $pair -> corner path]} {
        fail "not CORNER=LOG: $pair"
    }
    lappend corners $corner
    set text [read_file $path]
    foreach entry $figures {
        lassign $entry figure heading
        set cell($figure,$corner) [figure $text $figure $path]
    }
}

set table "| Figure | [join $corners { | }] |\n"
append table "|---|[string repeat ---| [llength $corners]]\n"
foreach entry $figures {
    lassign $entry figure heading
    set line "| $heading |"
    foreach corner $corners {
        append line " [format %.4g $cell($figure,$corner)] |"
    }
    append table $line \n
}

if {[catch {markers::replace $target figures $name figures $table} message]} {
    fail $message
}
puts "figures: [llength $figures] figures at [llength $corners] corners written into $target"
