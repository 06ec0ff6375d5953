# Self-test sequencer in Icarus: the self-checking bench with the behavioural
# model in the loop for three front ends and with the ambient loop on, and the
# reset test with the ambient loop off and on

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas bench.tcl]
source [file join $root meas counts.tcl]

set bench::name logic
interp alias {} fail {} bench::fail

set folder [file normalize [bench::need SIGNOFF_DIR]]
set design [list \
    [file join $root rtl tia_seq.sv] \
    [file join $root model tia_model.sv] \
    [file join $here logic_check.sv]]
foreach path [concat $design [list [file join $here logic_tb.sv] [file join $here logic_reset_tb.sv]]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# Each run: its name, top module, parameters, plusargs and what it is. The
# low front end's step falls below the low threshold (about 180 mV) and the
# high one's clears both (about 420 mV). With dc_en high the ambient loop
# cancels 50 uA before the self-test, which must pass with the loop held.
set runs {
    nominal logic_tb {RF 10.3e3 LOW 1 HIGH 0} {+toggles}
        "nominal front end, aborts and test_en toggled at every clock phase"
    low logic_tb {RF 6.5e3 LOW 0 HIGH 0} {}
        "front end with Rf 6.5 kOhm, and aborts"
    high logic_tb {RF 15e3 LOW 1 HIGH 1} {}
        "front end with Rf 15 kOhm, and aborts"
    ambient logic_tb {RF 10.3e3 LOW 1 HIGH 0 DC_EN 1 AMBIENT 50e-6} {}
        "nominal front end, 50 uA of ambient cancelled, aborts, then dc_en low"
    reset logic_reset_tb {} {}
        "reset test, test_en falling in each step and at power-up"
    reset_ambient logic_reset_tb {DC_EN 1 AMBIENT 50e-6} {}
        "reset test with dc_en high and 50 uA of ambient"
}

set totals [dict create failures 0 unknown_outputs 0]
foreach {name top parameters plusargs about} $runs {
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set defines {}
    dict for {parameter value} $parameters {
        lappend defines -P$top.$parameter=$value
    }
    if {[catch {
        exec iverilog -g2012 -o $program -s $top {*}$defines {*}$design [file join $here $top.sv] \
            >& [file join $folder $name.compile.log]
    } message]} {
        fail "$name: compile failed ($message); see [file join $folder $name.compile.log]"
    }
    if {[catch {exec vvp -n $program {*}$plusargs >& $log} message]} {
        fail "$name: vvp failed ($message); see $log"
    }

    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {meas::counts $text {checks failures unknown_outputs}} counts]} {
        fail "$name: $counts; see $log"
    }
    if {[dict get $counts checks] == 0} {
        fail "$name: no output was checked; see $log"
    }

    # first mismatches, each with its time
    set problems [regexp -all -inline -line {^(?:mismatch|unknown output) .*$} $text]
    foreach line [lrange $problems 0 9] {
        puts "$name: $line"
    }
    if {[llength $problems] > 10} {
        puts "$name: [expr {[llength $problems] - 10}] more in $log"
    }
    puts [format "%s (%s): %d checks, %d failures, %d unknown outputs" $name $about \
        [dict get $counts checks] [dict get $counts failures] [dict get $counts unknown_outputs]]
    dict incr totals failures [dict get $counts failures]
    dict incr totals unknown_outputs [dict get $counts unknown_outputs]
}

# figures, from the RTL with the behavioural model
puts "failures = [dict get $totals failures]"
puts "unknown_outputs = [dict get $totals unknown_outputs]"

bench::cpu
