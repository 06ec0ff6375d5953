# CPU time by bench from the signoff runs that CI leaves in build/signoff,
# written between two marker lines of a Markdown file
#
#   tclsh doc/cputime.tcl FILE SIGNOFF_FOLDER CI_CPU_FILE
#
# Each bench prints "cpu_seconds N" at the end of every run (decks through
# meas/cpu.sh, command benches through bench::cpu). CI_CPU_FILE holds the
# user and system seconds of the whole of .ci/run, as .ci/run writes them.
# The layout checks print no CPU figure, so their wall seconds from
# report.json are listed as such, and what is left of the total is the rest.

package require json

set generator cputime
source [file join [file dirname [file normalize [info script]]] markers.tcl]

# "cpu_seconds N" lines of one log, summed; empty when the log has none
proc log_cpu {path} {
    set total {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^cpu_seconds (\S+)$} [string trim $line] -> seconds]} {
            if {![string is double -strict $seconds]} {
                fail "$path: cpu_seconds '$seconds' is not a number"
            }
            set total [expr {($total eq {} ? 0.0 : $total) + $seconds}]
        }
    }
    return $total
}

# A fault caught by a layout check runs no simulation, so its row names that
# check from the report's fault item in place of a count of runs
proc caught_by {checks fault} {
    if {[dict exists $checks faults items]} {
        foreach item [dict get $checks faults items] {
            if {[dict get $item name] eq $fault
                    && [regexp {^caught by ([a-z]+)} [dict get $item text] -> check]} {
                return "none, caught by $check"
            }
        }
    }
    fail "fault $fault ran no simulation, and the report does not say what caught it"
}

proc minutes {seconds} {
    return [format %.1f [expr {$seconds / 60.0}]]
}

# every run log below a folder of bench runs, as bench -> {runs seconds missing}
proc bench_runs {spec} {
    set found {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs 0
        set seconds 0.0
        set missing 0
        foreach run [glob -nocomplain -types d -directory $bench *] {
            set logs [glob -nocomplain -directory $run run.log command.log]
            if {[llength $logs] == 0} continue
            incr runs
            set cpu {}
            foreach log $logs {
                set part [log_cpu $log]
                if {$part ne {}} {
                    set cpu [expr {($cpu eq {} ? 0.0 : $cpu) + $part}]
                }
            }
            if {$cpu eq {}} {
                incr missing
            } else {
                set seconds [expr {$seconds + $cpu}]
            }
        }
        if {$runs > 0} {
            dict set found [file tail $bench] [list $runs $seconds $missing]
        }
    }
    return $found
}

if {$argc != 3} {
    fail "usage: tclsh doc/cputime.tcl FILE SIGNOFF_FOLDER CI_CPU_FILE"
}
lassign $argv target folder ci_path

set ci [string trim [read_file $ci_path]]
if {[llength $ci] != 2 || ![string is double -strict [lindex $ci 0]]
        || ![string is double -strict [lindex $ci 1]]} {
    fail "$ci_path does not hold user and system seconds: $ci"
}
set total [expr {[lindex $ci 0] + [lindex $ci 1]}]

set table "| Configuration | Bench, fault or check | Runs | CPU (min) |\n|---|---|---|---|\n"
set counted 0.0
set configurations [lsort [glob -nocomplain -types d -directory $folder *]]
if {[llength $configurations] == 0} {
    fail "no signoff runs in $folder"
}
foreach configuration $configurations {
    set name [file tail $configuration]
    set report [file join $configuration report.json]
    if {![file exists $report]} {
        fail "$name has no report.json"
    }
    dict for {bench entry} [bench_runs [file join $configuration spec]] {
        lassign $entry runs seconds missing
        set note [expr {$missing ? " ($missing runs printed no CPU figure)" : ""}]
        append table "| $name | $bench | $runs | [minutes $seconds]$note |\n"
        set counted [expr {$counted + $seconds}]
    }
    set checks [dict get [json::json2dict [read_file $report]] checks]
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $configuration faults] *]] {
        if {![file isdirectory [file join $fault run spec]]} {
            append table "| $name | fault [file tail $fault] | [caught_by $checks [file tail $fault]] | |\n"
            continue
        }
        set runs 0
        set seconds 0.0
        set missing 0
        dict for {bench entry} [bench_runs [file join $fault run spec]] {
            lassign $entry r s m
            incr runs $r
            set seconds [expr {$seconds + $s}]
            incr missing $m
        }
        set note [expr {$missing ? " ($missing runs printed no CPU figure)" : ""}]
        append table "| $name | fault [file tail $fault] | $runs | [minutes $seconds]$note |\n"
        set counted [expr {$counted + $seconds}]
    }
    set wall {}
    foreach check {drc lvs pex} {
        if {[dict exists $checks $check seconds] && [dict get $checks $check seconds] > 0} {
            lappend wall "$check [format %.0f [dict get $checks $check seconds]] s"
        }
    }
    if {[llength $wall]} {
        append table "| $name | [join $wall {, }] (wall) | | |\n"
    }
}
append table "| all | builds, layout checks, extraction and signoff itself | | [minutes [expr {$total - $counted}]] |\n"
append table "| all | whole of .ci/run | | [minutes $total] |\n"

if {[catch {markers::replace $target cpu ci $generator $table} message]} {
    fail $message
}
