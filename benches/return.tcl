# Stage B's RL current return: loop gain and phase margin, cut at XMRET's gate

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name return
interp alias {} fail {} bench::fail

set inputs [bench::inputs]
dict with inputs {}

set text [bench::text $netlist]

# The loop lives inside stage B in the schematic, and in the one flat
# subcircuit of the front end once it is extracted.
if {[catch {netlist::body $text tia_stage_b}]} {
    lassign {tia_afe xcore_xb_copy_f xafe} cell net scope
} else {
    lassign {tia_stage_b copy_f xafe.xcore.xb} cell net scope
}

# one run for each of Tian's injections
foreach {run probe inject} {voltage 1 0 current 0 1} {
    if {[catch {netlist::cut $text $cell $net $probe $inject} cut]} {
        fail $cut
    }
    set cutfile [file join $folder return_$run.spice]
    set channel [open $cutfile w]
    puts $channel $cut
    close $channel

    set deck [file join $folder return_$run.sp]
    set channel [open $deck w]
    puts $channel [string cat \
        "Stage B's current return cut at XMRET's gate, $run injection at $corner\n" \
        ".options num_threads=1\n" \
        ".include $header\n" \
        ".include $cutfile\n" \
        ".param cf0=0 cf1=0 cf2=0 cf3=1\n" \
        ".include [file join $root benches fixture.spice]\n" \
        ".include [file join $root benches frontend.spice]\n" \
        "iph photo 0 dc 0\n" \
        ".control\n" \
        "set filetype=ascii\n" \
        "ac dec 20 1 1e9\n" \
        "let returned = v($scope.$net)\n" \
        "let driven = v($scope.${net}_cut)\n" \
        "let probe = i(v.$scope.vloopprobe)\n" \
        "write return_$run.raw returned driven probe\n" \
        ".endc\n" \
        ".end"]
    close $channel
    if {[catch {ngspice::run $deck $folder} log]} {
        fail $log
    }
}

if {[catch {
    set voltage [lindex [raw::read [file join $folder return_voltage.raw]] 0]
    set current [lindex [raw::read [file join $folder return_current.raw]] 0]
    set freqs [raw::scale $voltage]
    if {$freqs ne [raw::scale $current]} {
        error "the two injections have different sweeps"
    }
    set gains [loop::tian [raw::vector $voltage v(returned)] [raw::vector $voltage v(driven)] \
                          [raw::vector $current i(probe)]]
} message]} {
    fail $message
}

# With the outer loop closed around it, the return's gain stays far below
# unity, so the Nyquist plot cannot encircle -1 and the margin held is the
# gain's distance below 0 dB at its peak. A crossing, if one appears, is
# printed with its phase margin.
set peak {}
foreach frequency $freqs gain $gains {
    lassign $gain re im
    set decibels [expr {20.0 * log10(hypot($re, $im))}]
    if {$peak eq {} || $decibels > [lindex $peak 1]} {
        set peak [list $frequency $decibels]
    }
}
lassign [lindex $gains 0] re im
puts [format "loop gain %.2f dB at %.3g Hz, phase %.1f deg; peak %.2f dB at %.3g Hz" \
    [expr {20.0 * log10(hypot($re, $im))}] [lindex $freqs 0] \
    [expr {atan2($im, $re) * 180.0 / acos(-1)}] [lindex $peak 1] [lindex $peak 0]]
if {![catch {loop::margins $freqs $gains} crossings]} {
    lassign [loop::worst $crossings] frequency margin
    puts [format "return_crossing_khz = %.4g" [expr {$frequency / 1e3}]]
    puts [format "return_pm_deg = %.3f" $margin]
}
puts [format "return_gain_db = %.3f" [expr {20.0 * log10(hypot($re, $im))}]]
puts [format "return_margin_db = %.3f" [expr {-[lindex $peak 1]}]]

bench::cpu
