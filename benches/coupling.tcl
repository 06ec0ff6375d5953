# Extracted coupling at the input of the whole front end

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name coupling
interp alias {} fail {} bench::fail

set inputs [bench::inputs]
dict with inputs {}

set text [bench::text $netlist]

# in to a, less the fringe of the four fixed bank units
set bottoms [lmap bit {0 1 2 3} {string cat xcore_xbank_bottom $bit}]
if {[catch {coupling::in_a_wiring $text tia_afe in a $bottoms {1 2 4 8} 4} share]} {
    fail $share
}
puts [format "in_a_ff = %.4f" [expr {[dict get $share total] * 1e15}]]
puts [format "unit_fringe_ff = %.4f" [expr {[dict get $share unit] * 1e15}]]
puts [format "in_a_wiring_ff = %.4f" [expr {[dict get $share wiring] * 1e15}]]

# in and gate to b, which stage B multiplies by 1 + B
if {[catch {netlist::coupling $text tia_afe {{in b} {gate b}}} found]} {
    fail $found
}
set in_b [expr {[dict get $found {in b}] * 1e15}]
set gate_b [expr {[dict get $found {gate b}] * 1e15}]
puts [format "in_b_ff = %.4f" $in_b]
puts [format "gate_b_ff = %.4f" $gate_b]
puts [format "in_gate_b_ff = %.4f" [expr {$in_b + $gate_b}]]

# in and gate to every net that switches during the self-test: the control
# pins, their buffered copies inside the blocks and the comparator's latch
set switched {
    sample inject sel_lo sel_hi strobe comp
    xinject_inject_b xinject_inject_on
    xsampler_sample_b xsampler_sample_on xsampler_inject_b xsampler_inject_on
    xsampler_connect xsampler_connect_b xsampler_com xsampler_com_b
    xsampler_sel_lo_b xsampler_sel_lo_on xsampler_sel_hi_b xsampler_sel_hi_on
    xcomp_enable_b xcomp_enable_on xcomp_strobe_b xcomp_strobe_buf xcomp_reset
    xcomp_latch_p xcomp_latch_m xcomp_q xcomp_q_b
}
if {[catch {coupling::worst $text tia_afe {in gate} $switched} worst]} {
    fail $worst
}
lassign $worst net farads pairs
dict for {pair value} $pairs {
    if {$value > 0} {
        puts [format "coupling %s to %s: %.4f fF" {*}$pair [expr {$value * 1e15}]]
    }
}
puts "worst switched net: $net"
puts [format "switched_coupling_ff = %.4f" [expr {$farads * 1e15}]]

# The mirror's steering node carries the injected current itself and is
# joined to in while inject is high. Its edge is the step's own, which
# settles inside the inject window, so it is printed and held to no budget.
if {[catch {netlist::coupling $text tia_afe {{in xinject_steer} {gate xinject_steer}}} steer]} {
    fail $steer
}
puts [format "steer_coupling_ff = %.4f" \
    [expr {([dict get $steer {in xinject_steer}] + [dict get $steer {gate xinject_steer}]) * 1e15}]]

bench::cpu
