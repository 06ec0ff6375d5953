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

set channel [open $netlist r]
set text [read $channel]
close $channel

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

# in and gate to every net that switches during the self-test
set switched {sample inject sel_lo sel_hi strobe comp xcomp_latch_p xcomp_latch_m}
if {[catch {coupling::worst $text tia_afe {in gate} $switched} worst]} {
    fail $worst
}
lassign $worst net farads pairs
dict for {pair value} $pairs {
    puts [format "coupling %s to %s: %.4f fF" {*}$pair [expr {$value * 1e15}]]
}
puts "worst switched net: $net"
puts [format "switched_coupling_ff = %.4f" [expr {$farads * 1e15}]]

bench::cpu
