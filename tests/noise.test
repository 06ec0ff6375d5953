# Noise integration and per-device totals

set boltzmann 1.380649e-23
set kelvin 300.15

# A 1 kOhm resistor's current noise is white, 4kT/R, even where the shunt
# capacitor rolls the output noise off. The band's ends are off the grid.
test noise-resistor-band {
    set folder [run_case resistor_noise.sp]
    set plot [lindex [raw::read [file join $folder resistor_noise.raw]] 0]
    set freqs [raw::scale $plot]
    set density [raw::real $plot inoise_spectrum]
    set f1 1.5e3
    set f2 7.3e6
    set expected [expr {sqrt(4 * $boltzmann * $kelvin / 1e3 * ($f2 - $f1))}]
    expect_near [meas::integrate_density $freqs $density $f1 $f2] $expected 0.01 "rms current noise"
}

# Where the gain is flat, ngspice's own total must agree with ours.
test noise-resistor-total {
    set folder [run_case resistor_noise_flat.sp]
    set plot [lindex [raw::read [file join $folder resistor_noise_flat.raw]] 0]
    set freqs [raw::scale $plot]
    set density [raw::real $plot inoise_spectrum]
    set totals [lindex [raw::read [file join $folder resistor_noise_flat_total.raw]] 0]
    set ours [meas::integrate_density $freqs $density [lindex $freqs 0] [lindex $freqs end]]
    set expected [expr {sqrt(4 * $boltzmann * $kelvin / 1e3 * ([lindex $freqs end] - [lindex $freqs 0]))}]
    expect_near $ours $expected 0.01 "rms current noise"
    expect_near [lindex [raw::real $totals i(inoise_total)] 0] $ours 0.01 "ngspice's total"
    set devices [meas::noise_devices $totals]
    expect_equal [llength $devices] 1 "device count"
    expect_equal [lindex $devices 0 0] r1 "device"
    expect_near [lindex $devices 0 2] 1.0 1e-9 "share of r1"
}

# density^2 = f / 1 Hz integrates to (f2^2 - f1^2) / 2
test noise-sloped-density {
    set freqs {}
    set density {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 40.0)}]
        lappend freqs $f
        lappend density [expr {sqrt($f)}]
    }
    set f1 2.5e3
    set f2 3.5e6
    set expected [expr {sqrt(($f2 * $f2 - $f1 * $f1) / 2)}]
    expect_near [meas::integrate_density $freqs $density $f1 $f2] $expected 0.01 "rms"
}

test noise-band-outside-sweep {
    expect_error {meas::integrate_density {1e3 1e4 1e5} {1.0 1.0 1.0} 5e2 1e4} "*outside the sweep*"
    expect_error {meas::integrate_density {1e3 1e4 1e5} {1.0 1.0 1.0} 5e4 1e4} "*must rise*"
}

test noise-device-parts {
    set plot [dict create name "Integrated Noise" variables {
        v(onoise_total) i(inoise_total)
        i(inoise_total_r.xa.r1) i(inoise_total_r.xa.r1_thermal)
        i(inoise_total.m.xb.m1) i(inoise_total.m.xb.m1.id) i(inoise_total.m.xb.m1.1overf)
        i(inoise_total.m.xb.m1_a) i(inoise_total.m.xb.m1_a.id)
    } complex 0 data {
        v(onoise_total) 1.0 i(inoise_total) 3.72304
        i(inoise_total_r.xa.r1) 3.0 i(inoise_total_r.xa.r1_thermal) 3.0
        i(inoise_total.m.xb.m1) 1.965 i(inoise_total.m.xb.m1.id) 1.9 i(inoise_total.m.xb.m1.1overf) 0.5
        i(inoise_total.m.xb.m1_a) 1.0 i(inoise_total.m.xb.m1_a.id) 1.0
    }]
    set devices [meas::noise_devices $plot]
    expect_equal [lmap device $devices {lindex $device 0}] {r.xa.r1 m.xb.m1 m.xb.m1_a} "devices, largest first"
    expect_near [lindex $devices 0 2] [expr {9 / 3.72304 ** 2}] 1e-9 "share of r.xa.r1"
    set sum 0.0
    foreach device $devices {
        set sum [expr {$sum + [lindex $device 2]}]
    }
    expect_near $sum 1.0 1e-4 "sum of shares"
}
