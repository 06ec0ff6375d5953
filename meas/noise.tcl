# Noise integration and per-device contributions

namespace eval meas {}

# RMS of a spectral density over f1..f2: the trapezoid rule on the squared
# density against linear frequency, with the squared density at the band's
# ends interpolated against log f.
proc meas::integrate_density {freqs density f1 f2} {
    meas::CheckSweep $freqs $density
    if {!($f1 < $f2)} {
        error "integration band must rise (got $f1 to $f2)"
    }
    set squared [lmap value $density {expr {$value * $value}}]

    set band_freqs [list $f1]
    set band_power [list [meas::value_at $freqs $squared $f1]]
    foreach f $freqs p $squared {
        if {$f > $f1 && $f < $f2} {
            lappend band_freqs $f
            lappend band_power $p
        }
    }
    lappend band_freqs $f2
    lappend band_power [meas::value_at $freqs $squared $f2]

    set total 0.0
    foreach fa [lrange $band_freqs 0 end-1] fb [lrange $band_freqs 1 end] \
            pa [lrange $band_power 0 end-1] pb [lrange $band_power 1 end] {
        set total [expr {$total + 0.5 * ($pa + $pb) * ($fb - $fa)}]
    }
    return [expr {sqrt($total)}]
}

# Integrated noise per device from an ngspice noise2 plot, largest first, as
# a list of {device rms share}, where share is the device's part of the total
# noise power. ngspice also lists each device's sources under the device's
# name (r1_thermal for a resistor, m1.id for a transistor), and those are
# left out.
proc meas::noise_devices {plot {kind inoise}} {
    set sources {thermal 1overf rd rs rg rbps rbpd rbpb rbsb rbdb id igs igd igb
                 corl rc rb re ic ib shot flicker}
    set totals [dict create]
    foreach vector [dict get $plot variables] {
        set name $vector
        regexp {^[iv]\((.*)\)$} $vector -> name
        if {$name eq "${kind}_total"} {
            dict set totals "" [lindex [raw::real $plot $vector] 0]
        } elseif {[regexp "^${kind}_total\[._\](.+)\$" $name -> device]} {
            dict set totals $device [lindex [raw::real $plot $vector] 0]
        }
    }
    if {![dict exists $totals ""]} {
        error "noise plot '[dict get $plot name]' has no ${kind}_total"
    }
    set total [dict get $totals ""]
    dict unset totals ""
    if {$total <= 0} {
        error "${kind}_total is $total, not a noise"
    }

    set devices {}
    dict for {device value} $totals {
        if {[regexp {^(.+)[._]([^._]+)$} $device -> owner source]
                && $source in $sources && [dict exists $totals $owner]} {
            continue
        }
        lappend devices [list $device $value [expr {($value / $total) ** 2}]]
    }
    if {[llength $devices] == 0} {
        error "noise plot '[dict get $plot name]' has no per-device totals\
               (run .noise with a points-per-summary argument)"
    }
    return [lsort -real -decreasing -index 1 $devices]
}

# Input-referred noise from a .noise run's two plots, written as ascii raws:
# the spectrum (inoise_spectrum) and the totals with a points-per-summary
# argument. Integrates the density from f1 to f2, checks the whole sweep's
# integral against ngspice's own total within 5%, and returns a dict of
# inoise, whole, total, top (the sweep's last frequency) and devices.
proc meas::input_noise {spectrum_raw totals_raw f1 f2} {
    set spectrum [lindex [raw::read $spectrum_raw] 0]
    set totals [lindex [raw::read $totals_raw] 0]
    set freqs [raw::scale $spectrum]
    set density [raw::real $spectrum inoise_spectrum]
    set report [dict create \
        inoise [meas::integrate_density $freqs $density $f1 $f2] \
        whole [meas::integrate_density $freqs $density [lindex $freqs 0] [lindex $freqs end]] \
        total [lindex [raw::real $totals i(inoise_total)] 0] \
        top [lindex $freqs end] \
        devices [meas::noise_devices $totals]]

    # ngspice's total reads slightly high where the gain moves, because it
    # takes each step's upper gain for the whole step, but by well under 5%.
    set gap [expr {abs([dict get $report whole] - [dict get $report total]) / [dict get $report whole]}]
    dict set report gap $gap
    if {$gap > 0.05} {
        error "integrated noise and ngspice's inoise_total disagree by [format %.1f [expr {$gap * 100}]]%"
    }
    return $report
}

# Lines that describe such a report: the cross-check and the largest devices.
proc meas::noise_lines {report count} {
    set top [expr {[dict get $report top] / 1e6}]
    set lines [list [format "noise check to %.1f MHz: trapezoid %.3f nA, ngspice inoise_total %.3f nA, %.2f%% apart" \
        $top [expr {[dict get $report whole] * 1e9}] [expr {[dict get $report total] * 1e9}] \
        [expr {[dict get $report gap] * 100}]]]
    set devices [dict get $report devices]
    set sum 0.0
    foreach device $devices {
        set sum [expr {$sum + [lindex $device 2]}]
    }
    lappend lines [format "noise devices to %.1f MHz: %d, their shares add to %.1f%%" \
        $top [llength $devices] [expr {$sum * 100}]]
    set rank 0
    foreach device [lrange $devices 0 [expr {$count - 1}]] {
        lassign $device name value share
        lappend lines [format "noise %d: %s, %.3f nA, %.1f%% of the noise power" \
            [incr rank] $name [expr {$value * 1e9}] [expr {$share * 100}]]
    }
    return $lines
}
