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
