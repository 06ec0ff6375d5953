# Ambient-light cancellation on the whole front end: the cancelled level, the
# high-pass corner, the loop's margin, the noise with the mode on, and what
# the block adds at in while it is off

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name ambient
interp alias {} fail {} bench::fail

set fixture [file join $root benches fixture.spice]
set idle_pins [file join $root benches idle_pins.spice]
set inputs [bench::inputs $fixture $idle_pins]
dict with inputs {}

if {[catch {sweep::supply $header} vdd]} {
    fail $vdd
}

# DC photocurrents of the corner sweep, and the two that the margin is read at
set currents {1e-6 3e-6 10e-6 30e-6 100e-6 200e-6}
set margin_currents {1e-6 200e-6}
set full 200e-6
set noise_start 1e3
set noise_stop 35e6
set sweep_stop 40e6
set midband_freq 1e6
set off_freqs {10e6 35e6}

set raws {}
foreach name {off hp loop_voltage loop_current noise noise_total} {
    dict set raws $name [file join $folder ambient_$name.raw]
    file delete -force [dict get $raws $name]
}

# The source reaches in through its own pin and a 0 V meter, and the loop is
# cut between the integrator's held output and the source's gate for Tian's
# method. Code 8 is the default trim.
set circuit [string cat \
    ".options num_threads=1 klu=0\n" \
    ".include $header\n" \
    ".include $netlist\n" \
    ".param cf0=0 cf1=0 cf2=0 cf3=1\n" \
    ".include $fixture\n" \
    ".include $idle_pins\n" \
    "xafe vdd 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp\n" \
    "+ mode testen indcc hold gate tia_afe\n" \
    "vmode modesrc 0 dc 0\n" \
    "rmode modesrc mode 1k\n" \
    "rtesten testen 0 1k\n" \
    "vmeter indcc in dc 0\n" \
    "vprobe hold gate dc 0 ac 0\n" \
    "iinject 0 gate dc 0 ac 0\n"]

set deck [file join $folder ambient.sp]
set channel [open $deck w]
puts -nonewline $channel [string cat \
    "Ambient-light loop of the front end at $corner\n" \
    $circuit \
    "iph photo 0 dc 0 ac 0\n" \
    ".control\n" \
    "set filetype=ascii\n" \
    "set appendwrite\n" \
    "\n" \
    "* mode off: dark level, and the block's admittance at in\n" \
    "op\n" \
    "let dark = v(out)\n" \
    "echo \"part dark \$&dark\"\n" \
    "alter iph acmag = 1\n" \
    "ac dec 20 1e6 $sweep_stop\n" \
    "write [file tail [dict get $raws off]] v(in) i(vmeter)\n" \
    "\n" \
    "* mode on: level, source current and response at each DC photocurrent\n" \
    "alter vmode dc = $vdd\n" \
    "foreach current $currents\n" \
    "  alter iph dc = \$current\n" \
    "  op\n" \
    "  let level = v(out)\n" \
    "  let source = i(vmeter)\n" \
    "  echo \"part op \$current \$&level \$&source\"\n" \
    "  ac dec 10 10 2e6\n" \
    "  write [file tail [dict get $raws hp]] v(out)\n" \
    "end\n" \
    "\n" \
    "* loop gain by Tian's method\n" \
    "alter iph acmag = 0\n" \
    "foreach current $margin_currents\n" \
    "  alter iph dc = \$current\n" \
    "  alter vprobe acmag = 1\n" \
    "  alter iinject acmag = 0\n" \
    "  ac dec 20 1 1e8\n" \
    "  write [file tail [dict get $raws loop_voltage]] v(hold) v(gate)\n" \
    "  alter vprobe acmag = 0\n" \
    "  alter iinject acmag = 1\n" \
    "  ac dec 20 1 1e8\n" \
    "  write [file tail [dict get $raws loop_current]] i(vprobe)\n" \
    "end\n" \
    ".endc\n" \
    ".end\n"]
close $channel
if {[catch {ngspice::run $deck $folder} log]} {
    fail $log
}

# noise with the full current cancelled, in a run of its own
set noise_deck [file join $folder ambient_noise.sp]
set channel [open $noise_deck w]
puts -nonewline $channel [string cat \
    "Ambient-light loop of the front end, noise with $full A cancelled at $corner\n" \
    $circuit \
    "iph photo 0 dc $full ac 1\n" \
    ".control\n" \
    "set filetype=ascii\n" \
    "alter vmode dc = $vdd\n" \
    "noise v(out) iph dec 50 $noise_start $sweep_stop 1\n" \
    "setplot noise1\n" \
    "write [file tail [dict get $raws noise]] inoise_spectrum\n" \
    "setplot noise2\n" \
    "write [file tail [dict get $raws noise_total]] all\n" \
    ".endc\n" \
    ".end\n"]
close $channel
if {[catch {ngspice::run $noise_deck $folder} noise_log]} {
    fail $noise_log
}

# operating points
if {![regexp -line {^part dark (\S+)\s*$} $log -> dark] || ![string is double -strict $dark]} {
    fail "the deck's log has no dark level"
}
set levels [dict create]
foreach {line current level source} [regexp -all -line -inline {^part op (\S+) (\S+) (\S+)\s*$} $log] {
    if {![string is double -strict $level] || ![string is double -strict $source]} {
        fail "unparsed operating point: $line"
    }
    dict set levels [expr {double($current)}] [list $level $source]
}
if {[dict size $levels] != [llength $currents]} {
    fail "expected [llength $currents] operating points, found [dict size $levels]"
}
puts [format "dark level %.4f V, mode off" $dark]
dict for {current point} $levels {
    lassign $point level source
    puts [format "%6.1f uA: out %.4f V (%+.2f mV from dark), source %.3f uA" \
        [expr {$current * 1e6}] $level [expr {($level - $dark) * 1e3}] [expr {$source * 1e6}]]
}
set full_level [lindex [dict get $levels [expr {double($full)}]] 0]

# capacitance that the block adds at in with the mode off
if {[catch {
    set plot [lindex [raw::read [dict get $raws off]] 0]
    set freqs [raw::scale $plot]
    set capacitances {}
    foreach voltage [raw::vector $plot v(in)] current [raw::vector $plot i(vmeter)] f $freqs {
        # admittance into the block: minus the meter's current over in's voltage
        lassign $current cr ci
        lassign $voltage vr vi
        set imag [expr {($ci * $vr - $cr * $vi) / ($vr * $vr + $vi * $vi)}]
        lappend capacitances [expr {-$imag / (2 * acos(-1.0) * $f)}]
    }
    set added {}
    foreach f $off_freqs {
        set value [meas::value_at $freqs $capacitances $f]
        puts [format "added at in, mode off, %.0f MHz: %.1f fF" [expr {$f / 1e6}] [expr {$value * 1e15}]]
        lappend added $value
    }
} message]} {
    fail $message
}

# High-pass corner at each DC photocurrent, and below it the loop's margin.
# A loop that does not cancel (a fault, say) has no corner or no crossing.
# Its figure is then left out, which fails its row, and the other figures
# are still printed.
set unmeasured {}
set corners {}
if {[catch {
    set plots [raw::read [dict get $raws hp]]
    if {[llength $plots] != [llength $currents]} {
        error "expected [llength $currents] response plots, found [llength $plots]"
    }
    foreach plot $plots current $currents {
        set freqs [raw::scale $plot]
        set mags [raw::magnitude $plot v(out)]
        set midband [meas::value_at $freqs $mags $midband_freq]
        set corner_hz [meas::corner_below $freqs $mags $midband $midband_freq]
        puts [format "%6.1f uA: midband %.3f kOhm, high-pass corner %.2f kHz" \
            [expr {$current * 1e6}] [expr {$midband / 1e3}] [expr {$corner_hz / 1e3}]]
        lappend corners $corner_hz
    }
} message]} {
    dict set unmeasured hp_corner_khz $message
}

# loop margin at the two currents
set margins {}
if {[catch {
    set voltage [raw::read [dict get $raws loop_voltage]]
    set current [raw::read [dict get $raws loop_current]]
    if {[llength $voltage] != [llength $margin_currents] || [llength $current] != [llength $margin_currents]} {
        error "expected [llength $margin_currents] plots of each injection"
    }
    foreach voltage_plot $voltage current_plot $current dc $margin_currents {
        set freqs [raw::scale $voltage_plot]
        set gains [loop::tian [raw::vector $voltage_plot v(hold)] [raw::vector $voltage_plot v(gate)] \
                              [raw::vector $current_plot i(vprobe)]]
        set crossings [loop::margins $freqs $gains]
        lassign [loop::worst $crossings] frequency margin
        puts [format "%6.1f uA: %d crossing(s), worst margin %.2f deg near %.3g kHz" \
            [expr {$dc * 1e6}] [llength $crossings] $margin [expr {$frequency / 1e3}]]
        lappend margins $margin
    }
} message]} {
    dict set unmeasured loop_pm_deg $message
}

# noise with the full current cancelled, its largest devices named by their nets
if {[catch {meas::input_noise [dict get $raws noise] [dict get $raws noise_total] \
        $noise_start $noise_stop} report]} {
    fail $report
}
set text [bench::text $netlist]
foreach line [meas::noise_lines $report 8] {
    if {[regexp {^noise \d+: [a-z]+\.xafe\.([^.,]+)} $line -> instance]
            && ![catch {netlist::element $text tia_afe $instance} words]} {
        set index [lsearch -glob $words sky130_fd_pr__*]
        if {$index > 1} {
            append line " ([string map {sky130_fd_pr__ {}} [lindex $words $index]]\
                on [join [lrange $words 1 [expr {$index - 1}]] {, }])"
        }
    }
    puts $line
}

puts [format "dc_error_mv = %.3f" [expr {($full_level - $dark) * 1e3}]]
dict for {figure message} $unmeasured {
    puts "no $figure: $message"
}
if {![dict exists $unmeasured hp_corner_khz]} {
    puts [format "hp_corner_khz = %.3f" [expr {[tcl::mathfunc::max {*}$corners] / 1e3}]]
}
if {![dict exists $unmeasured loop_pm_deg]} {
    puts [format "loop_pm_deg = %.3f" [tcl::mathfunc::min {*}$margins]]
}
puts [format "dc_noise_na = %.3f" [expr {[dict get $report inoise] * 1e9}]]
puts [format "cin_added_pf = %.4f" [expr {[tcl::mathfunc::max {*}$added] * 1e12}]]

bench::cpu
