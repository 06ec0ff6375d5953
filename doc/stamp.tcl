# The run that made a generated table, written between two marker lines of a
# Markdown file
#
#   tclsh doc/stamp.tcl FILE NAME COMMIT DIRTY
#
# COMMIT is the short hash of the tree that ran, and DIRTY is 1 when that
# tree had uncommitted changes.

set generator stamp
source [file join [file dirname [file normalize [info script]]] markers.tcl]

if {$argc != 4} {
    fail "usage: tclsh doc/stamp.tcl FILE NAME COMMIT DIRTY"
}
lassign $argv target name commit dirty
if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
    fail "'$commit' is not a commit hash"
}
if {$dirty ni {0 1}} {
    fail "DIRTY must be 0 or 1, not '$dirty'"
}
set text "Made at commit $commit[expr {$dirty ? ", with uncommitted changes" : ""}].\n"
if {[catch {markers::replace $target run $name $generator $text} message]} {
    fail $message
}
