# Sequencer through the stock OpenROAD flow on sky130hd: worst setup and hold
# slack over the slow and fast corners, and the routed design's violations.
# The work folder is SIGNOFF_DIR under signoff, or the one argument.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas bench.tcl]
source [file join $here reports.tcl]

set bench::name flow
interp alias {} fail {} bench::fail

if {$argc == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {$argc == 0} {
    set folder [file normalize [bench::need SIGNOFF_DIR]]
} else {
    fail "usage: tclsh flow/run.tcl ?work folder?"
}
set flow_home [bench::need FLOW_HOME]
set pdk_root [bench::need PDK_ROOT]

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# flow
set variant seq
set work [file join $folder orfs]
set results [file join $work results sky130hd tia_seq $variant]
set reports [file join $work reports sky130hd tia_seq $variant]
set logs [file join $work logs sky130hd tia_seq $variant]
file delete -force $work
file mkdir $work

# Yosys's abc can hang with a long TMPDIR and TERM unset or dumb.
set ::env(TMPDIR) /tmp
set make_log [file join $folder flow_make.log]
set start [clock milliseconds]
if {[catch {
    exec make -C $flow_home DESIGN_CONFIG=[file join $here config.mk] \
        WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=1 >& $make_log
} message]} {
    fail "the flow failed ($message); see $make_log"
}
puts [format "flow: make finished in %.0f s, log in %s" \
    [expr {([clock milliseconds] - $start) / 1000.0}] $make_log]

# timing, one corner to a session
set lib_dir [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $lib_dir sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]
set ::env(FLOW_RESULTS) $results
set setup {}
set hold {}
dict for {corner lib} $corners {
    set ::env(CORNER_LIB) $lib
    set log [file join $folder timing_$corner.log]
    if {[catch {
        exec openroad -exit -no_init -no_splash -threads 1 [file join $here timing.tcl] >& $log
    } message]} {
        fail "timing at the $corner corner failed ($message); see $log"
    }
    set text [read_text $log]
    if {[catch {flow::setup_warnings $text} warnings]} {
        fail "$corner corner: $warnings; see $log"
    }
    if {[catch {flow::worst_slacks $text} slacks]} {
        fail "$corner corner: $slacks; see $log"
    }
    if {[llength $warnings] > 0} {
        fail "$corner corner: check_setup finds [join $warnings {, }]; see $log"
    }
    puts [format "corner %s: worst setup slack %.4f ns, worst hold slack %.4f ns" \
        $corner [dict get $slacks max] [dict get $slacks min]]
    lappend setup [dict get $slacks max]
    lappend hold [dict get $slacks min]
}

# routing
set route_metrics [read_text [file join $logs 5_2_route.json]]
if {[catch {
    set drc_errors [flow::route_metric $route_metrics detailedroute__route__drc_errors]
    set antenna_nets [flow::route_metric $route_metrics detailedroute__antenna__violating__nets]
    set drc_listed [flow::drc_violations [read_text [file join $reports 5_route_drc.rpt]]]
} message]} {
    fail $message
}
if {$drc_errors != $drc_listed} {
    fail "the router counts $drc_errors DRC errors but its report lists $drc_listed"
}
puts "routing: $drc_errors DRC errors in 5_2_route.json and 5_route_drc.rpt"
puts "routing: $antenna_nets nets over the antenna ratio"

# figures, from the routed layout with its extracted parasitics
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr {$drc_errors + $antenna_nets}]"

bench::cpu
