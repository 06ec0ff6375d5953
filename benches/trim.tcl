# Cf trim search and the noise at the chosen code

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name trim
interp alias {} fail {} bench::fail

proc write_deck {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set inputs [bench::inputs [file join $root benches fixture.spice] \
        [file join $root benches frontend.spice]]
dict with inputs {}

set midband_freq 1e6
set noise_start 1e3
set noise_stop 35e6
set sweep_stop 40e6

proc circuit {code} {
    global root header netlist
    return [sweep::circuit $root $header $netlist $code 1]
}

# AC sweep of every code
if {[catch {sweep::codes $root $folder $header $netlist $corner trim_ac $midband_freq} rows]} {
    fail $rows
}
foreach row $rows {
    dict with row {
        puts [format "code %2d: zt %6.3f kOhm, bw %7.2f MHz, peaking %5.2f dB (largest at %.3g MHz)" \
            $code [expr {$zt / 1e3}] [expr {$bw / 1e6}] $peaking [expr {$top / 1e6}]]
    }
}

# trim rule
set choice [meas::trim_code $rows]
set chosen [dict get $choice code]
set row [lindex $rows $chosen]
switch -- [dict get $choice rule] {
    primary {
        puts "chosen code $chosen: lowest code with at least 40 MHz and at most 1.0 dB peaking"
    }
    fallback {
        puts "chosen code $chosen: no code reaches 40 MHz at 1.0 dB peaking, widest code at 1.5 dB or less"
    }
    least_peaking {
        puts "chosen code $chosen: NO code peaks 1.5 dB or less, so this is the code of least peaking and it fails"
    }
}

# room left for trimming either way
puts "codes above [expr {[llength $rows] - 1 - $chosen}], below $chosen"

# noise at the chosen code
set noise_deck [file join $folder trim_noise.sp]
set noise_raw [file join $folder trim_noise.raw]
set total_raw [file join $folder trim_noise_total.raw]
file delete -force $noise_raw $total_raw
write_deck $noise_deck [string cat \
    "Input-referred noise at Cf code $chosen at $corner\n" \
    ".options num_threads=1 klu=0\n" \
    [circuit $chosen] \
    "\n" \
    ".control\n" \
    "set filetype=ascii\n" \
    "noise v(out) iph dec 100 $noise_start $sweep_stop 1\n" \
    "setplot noise1\n" \
    "write [file tail $noise_raw] inoise_spectrum onoise_spectrum\n" \
    "setplot noise2\n" \
    "write [file tail $total_raw] all\n" \
    ".endc\n" \
    ".end\n"]
if {[catch {ngspice::run $noise_deck $folder} log]} {
    fail $log
}
if {[catch {
    set spectrum [lindex [raw::read $noise_raw] 0]
    set totals [lindex [raw::read $total_raw] 0]
    set freqs [raw::scale $spectrum]
    set density [raw::real $spectrum inoise_spectrum]
    set inoise [meas::integrate_density $freqs $density $noise_start $noise_stop]
    set whole [meas::integrate_density $freqs $density [lindex $freqs 0] [lindex $freqs end]]
    set ngspice_total [lindex [raw::real $totals i(inoise_total)] 0]
    set devices [meas::noise_devices $totals]
} message]} {
    fail $message
}

# The sweep runs on to 40 MHz because ngspice ends on the last grid point
# below its stop frequency. Its inoise_total covers the whole sweep, so the
# cross-check does too. That total reads slightly high where the gain moves
# (ngspice uses each step's upper gain for the whole step), but by well under 5%.
set gap [expr {abs($whole - $ngspice_total) / $whole}]
puts [format "noise check to %.1f MHz: trapezoid %.3f nA, ngspice inoise_total %.3f nA, %.2f%% apart" \
    [expr {[lindex $freqs end] / 1e6}] [expr {$whole * 1e9}] [expr {$ngspice_total * 1e9}] \
    [expr {$gap * 100}]]
if {$gap > 0.05} {
    fail "integrated noise and ngspice's inoise_total disagree by [format %.1f [expr {$gap * 100}]]%"
}

set sum 0.0
foreach device $devices {
    set sum [expr {$sum + [lindex $device 2]}]
}
puts [format "noise devices to %.1f MHz: %d, their shares add to %.1f%%" \
    [expr {[lindex $freqs end] / 1e6}] [llength $devices] [expr {$sum * 100}]]
set rank 0
foreach device [lrange $devices 0 4] {
    lassign $device name value share
    puts [format "noise %d: %s, %.3f nA, %.1f%% of the noise power" \
        [incr rank] $name [expr {$value * 1e9}] [expr {$share * 100}]]
}

# figures
puts "cf_code = $chosen"
puts [format "bw_mhz = %.3f" [expr {[dict get $row bw] / 1e6}]]
puts [format "peaking_db = %.3f" [dict get $row peaking]]
puts [format "inoise_na = %.3f" [expr {$inoise * 1e9}]]

bench::cpu
