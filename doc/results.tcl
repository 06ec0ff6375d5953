# Results table from a signoff run's values.csv, written between two marker
# lines of a Markdown file
#
#   tclsh doc/results.tcl VALUES_CSV RUN_NAME FILE NETLIST CONFIG...
#
# The table has a column for each corner in the order the run met them, with
# the worst sample of each, and the worst of all. Limits come from the
# configurations' [[spec]] tables. NETLIST says what was simulated (signoff
# calls a run with any schematic block in it a schematic run, so an extracted
# core among schematic blocks has to be named here).

package require csv

set generator results
source [file join [file dirname [file normalize [info script]]] markers.tcl]

# [[spec]] tables, flat keys only, which is all a row holds
proc read_specs {path} {
    set specs {}
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $current] > 0} {
                lappend specs $current
            }
            set current {}
            set inspec [expr {$line eq {[[spec]]}}]
            continue
        }
        if {![info exists inspec] || !$inspec} continue
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {[dict size $current] > 0} {
        lappend specs $current
    }
    return $specs
}

proc limit_text {spec unit} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    return "[join $parts {, }] $unit"
}

# The value nearest a bound, relative to that bound. A lower bound of zero
# on an error is no bound to come near, so such a row is judged by its top.
proc worst {spec values} {
    set low [dict exists $spec min]
    set high [dict exists $spec max]
    if {$high && (!$low || [dict get $spec min] == 0)} {
        return [tcl::mathfunc::max {*}$values]
    }
    if {$low && !$high} {
        return [tcl::mathfunc::min {*}$values]
    }
    set min [dict get $spec min]
    set max [dict get $spec max]
    set best {}
    foreach value $values {
        set room [expr {min(($value - $min) / abs($min), ($max - $value) / abs($max))}]
        if {$best eq {} || $room < $best} {
            set best $room
            set chosen $value
        }
    }
    return $chosen
}

proc meets {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return 0
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return 0
    }
    return 1
}

if {$argc < 5} {
    fail "usage: tclsh doc/results.tcl VALUES_CSV RUN_NAME FILE NETLIST CONFIG..."
}
lassign $argv values_path run target netlist_words
if {[catch {lrange $netlist_words 1 end} overrides]} {
    fail "NETLIST is not a Tcl list: $netlist_words"
}
set described_of {}
foreach override $overrides {
    if {![regexp {^([^=]+)=(.+)$} $override -> row words]} {
        fail "not ROW=WORDS in NETLIST: $override"
    }
    dict set described_of $row $words
}
set specs {}
foreach config [lrange $argv 4 end] {
    lappend specs {*}[read_specs $config]
}
set by_name {}
foreach spec $specs {
    dict set by_name [dict get $spec name] $spec
}

# values, as row -> corner -> list
set rows {}
set schematic {}
set corners {}
set units {}
set lines [split [string trim [read_file $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not start with signoff's values header"
}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "unreadable line in $values_path: $line"
    }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} {
        fail "row $row at $where has no number: $value"
    }
    # the corner ends at the first space or comma ("tt sample 1", "tt, 3sigma of 8 samples")
    regexp {^[^ ,]+} $where corner
    if {$corner ni $corners} {
        lappend corners $corner
    }
    dict lappend rows $row $value
    dict set units $row $unit
    if {$netlist eq "schematic"} {
        dict set schematic $row 1
    }
    lappend cell($row,$corner) $value
}
if {[dict size $rows] == 0} {
    fail "$values_path holds no values"
}

set table "| Row | Limit | [join $corners { | }] | Worst | Netlist | Status |\n"
append table "|---|---|[string repeat ---| [llength $corners]]---|---|---|\n"
dict for {row values} $rows {
    if {![dict exists $by_name $row]} {
        fail "row $row is in no configuration given"
    }
    set spec [dict get $by_name $row]
    set unit [dict get $units $row]
    set line "| $row | [string trim [limit_text $spec $unit]] |"
    foreach corner $corners {
        if {[info exists cell($row,$corner)]} {
            append line " [format %.4g [worst $spec $cell($row,$corner)]] |"
        } else {
            append line " |"
        }
    }
    set overall [worst $spec $values]
    set status [expr {[meets $spec $overall] ? "met" : "missed"}]
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append status ", stretch"
    }
    set described [lindex $netlist_words 0]
    if {[dict exists $described_of $row]} {
        set described [dict get $described_of $row]
    }
    # signoff marks a row whose bench ran any cell from its schematic
    if {[dict exists $schematic $row]} {
        set described schematic
    }
    append line " [format %.4g $overall] | $described | $status |"
    append table $line \n
}

# rows of the configurations with no value in this run
foreach spec $specs {
    set row [dict get $spec name]
    if {[dict exists $rows $row]} continue
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set status "not measured"
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append status ", stretch"
    }
    append table "| $row | [string trim [limit_text $spec $unit]] |[string repeat " |" [llength $corners]] | | $status |\n"
}

if {[catch {markers::replace $target results $run results $table} message]} {
    fail $message
}
puts "results: [dict size $rows] rows at [llength $corners] corners written into $target"
