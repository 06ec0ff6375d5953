# Key parameters (least, typical and greatest over the corners) from a signoff
# run's values.csv and report.json, written between two marker lines of a
# Markdown file
#
#   tclsh doc/keys.tcl FILE NAME VALUES_CSV REPORT_JSON ENTRIES
#
# ENTRIES is a Tcl list of {source heading} pairs. A source is a row of
# values.csv, whose typical value is its tt value, or figure:NAME, one figure
# of report.json, which takes its unit as a third element. Every entry must
# have a value.

package require csv
package require json

set generator keys
source [file join [file dirname [file normalize [info script]]] markers.tcl]

proc number {value where} {
    if {![string is double -strict $value]} {
        fail "$where has no number: $value"
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

if {$argc != 5} {
    fail "usage: tclsh doc/keys.tcl FILE NAME VALUES_CSV REPORT_JSON ENTRIES"
}
lassign $argv target name values_path report_path entries

# values, as row -> list of {where value}
set lines [split [string trim [read_file $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not start with signoff's values header"
}
set rows {}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "unreadable line in $values_path: $line"
    }
    lassign $fields row where value unit
    dict lappend rows $row [list $where [number $value "$row at $where"]]
    dict set units $row $unit
}

if {[catch {json::json2dict [read_file $report_path]} report]} {
    fail "$report_path is not JSON"
}
if {![dict exists $report figures]} {
    fail "$report_path has no figures"
}
set figures [dict get $report figures]

set table "| Parameter | Least | Typical (tt) | Greatest | Unit |\n|---|---|---|---|---|\n"
foreach entry $entries {
    lassign $entry source heading unit
    if {[string match figure:* $source]} {
        set figure [string range $source 7 end]
        if {![dict exists $figures $figure]} {
            fail "$report_path has no figure $figure"
        }
        set value [number [dict get $figures $figure] $figure]
        append table "| $heading | | $value | | $unit |\n"
        continue
    }
    if {![dict exists $rows $source]} {
        fail "$values_path has no row $source"
    }
    set values {}
    set typical {}
    foreach pair [dict get $rows $source] {
        lassign $pair where value
        lappend values $value
        if {$where eq "tt"} {
            set typical $value
        }
    }
    if {$typical eq {}} {
        fail "row $source has no tt value"
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {[llength $values] == 1} {
        set least {}
        set greatest {}
    }
    append table "| $heading | $least | $typical | $greatest | [dict get $units $source] |\n"
}

if {[catch {markers::replace $target keys $name keys $table} message]} {
    fail $message
}
puts "keys: [llength $entries] parameters written into $target"
