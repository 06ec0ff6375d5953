# Running ngspice in batch and judging its log

namespace eval ngspice {}

# Log lines that void a run. A failing .control command does not change
# ngspice's exit code, so the log is the only record of it.
proc ngspice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y} $line]
                || [regexp -nocase {error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|unable to open input file|is not a valid .* line, ignored|^\s*undefined parameter|^too (few|many) parameters for subcircuit} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run a deck in folder (its log goes beside it as NAME.log) and return the
# log's text. Any error in the log or a non-zero exit fails the run.
proc ngspice::run {deck folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set deck [file normalize $deck]
    set log [file join [file normalize $folder] [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here

    set text ""
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    set found [ngspice::errors $text]
    if {$status} {
        set reason [lindex [split [string trim $message] \n] end]
        if {[llength $found]} {
            set reason "[lindex $found 0], $reason"
        }
        error "ngspice failed on $deck ($reason); see $log"
    }
    if {[llength $found]} {
        error "ngspice reported on $deck: [lindex $found 0]; see $log"
    }
    return $text
}
