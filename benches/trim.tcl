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
if {[catch {meas::input_noise $noise_raw $total_raw $noise_start $noise_stop} report]} {
    fail $report
}
foreach line [meas::noise_lines $report 5] {
    puts $line
}
set inoise [dict get $report inoise]

# figures
puts "cf_code = $chosen"
puts [format "bw_mhz = %.3f" [expr {[dict get $row bw] / 1e6}]]
puts [format "peaking_db = %.3f" [dict get $row peaking]]
puts [format "inoise_na = %.3f" [expr {$inoise * 1e9}]]

bench::cpu
