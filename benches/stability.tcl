# Phase margin of every Cf code from the stability deck's two injections

set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name stability
interp alias {} fail {} bench::fail
set folder [bench::need SIGNOFF_DIR]

if {[catch {
    set voltage [raw::read [file join $folder stability_voltage.raw]]
    set current [raw::read [file join $folder stability_current.raw]]
} message]} {
    fail $message
}
if {[llength $voltage] != 16 || [llength $current] != 16} {
    fail "expected 16 plots of each injection, found [llength $voltage] and [llength $current]"
}

set worst {}
set code 0
foreach voltage_plot $voltage current_plot $current {
    if {[catch {
        set freqs [raw::scale $voltage_plot]
        if {$freqs ne [raw::scale $current_plot]} {
            error "the two injections of code $code have different sweeps"
        }
        set gains [loop::tian [raw::vector $voltage_plot v(in)] [raw::vector $voltage_plot v(gate)] \
                              [raw::vector $current_plot i(vprobe)]]
        set crossings [loop::margins $freqs $gains]
        lassign [loop::worst $crossings] frequency margin
    } message]} {
        fail "code $code: $message"
    }
    puts [format "code %2d: %d crossing(s), worst margin %.2f deg near %.3g MHz" \
        $code [llength $crossings] $margin [expr {$frequency / 1e6}]]
    if {$worst eq {} || $margin < [lindex $worst 1]} {
        set worst [list $code $margin]
    }
    incr code
}
puts "worst code [lindex $worst 0]"
puts [format "pm_deg = %.3f" [lindex $worst 1]]
