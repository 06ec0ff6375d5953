# Core alone: transimpedance at code 8 with the bias block, the bench
# photodiode and the limiting amplifier's load, and the extracted coupling
# at the input

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name core
interp alias {} fail {} bench::fail

set inputs [bench::inputs]
dict with inputs {}

# coupling at the input, which the relief multiplies
set text [bench::text $netlist]
if {[catch {netlist::coupling $text tia_core {{in a} {in b} {gate b}}} coupling]} {
    fail $coupling
}
foreach {pair name} {{in a} in_a_ff {in b} in_b_ff {gate b} gate_b_ff} {
    puts [format "%s = %.4f" $name [expr {[dict get $coupling $pair] * 1e15}]]
}
set bottoms {xbank_bottom0 xbank_bottom1 xbank_bottom2 xbank_bottom3}
if {[catch {coupling::in_a_wiring $text tia_core in a $bottoms {1 2 4 8} 4} share]} {
    fail $share
}
puts [format "unit_fringe_ff = %.4f" [expr {[dict get $share unit] * 1e15}]]
puts [format "in_a_wiring_ff = %.4f" [expr {[dict get $share wiring] * 1e15}]]

# transimpedance at code 8
set deck [file join $folder core_ac.sp]
set channel [open $deck w]
puts $channel [string cat \
    "Core transimpedance at Cf code 8 at $corner\n" \
    ".options num_threads=1\n" \
    ".include $header\n" \
    ".include $netlist\n" \
    ".include [file join $root spice tia_bias.spice]\n" \
    ".param cf0=0 cf1=0 cf2=0 cf3=1\n" \
    ".include [file join $root benches fixture.spice]\n" \
    "xcore vdd 0 in in out cf0 cf1 cf2 cf3 pbias nbias ncas a b x tia_core\n" \
    "xbias vdd 0 pbias nbias ncas tia_bias\n" \
    "iph photo 0 dc 0 ac 1\n" \
    ".control\n" \
    "ac dec 20 1e5 1e9\n" \
    "let zt = 0\n" \
    "meas ac zt find vm(out) at=1e6\n" \
    "let zt_kohm = zt / 1000\n" \
    "echo \"core zt_kohm \$&zt_kohm\"\n" \
    ".endc\n" \
    ".end"]
close $channel
if {[catch {ngspice::run $deck $folder} log]} {
    fail $log
}
if {![regexp -line {^core zt_kohm (\S+)$} $log -> zt] || ![string is double -strict $zt] || $zt <= 0} {
    fail "no transimpedance in [file rootname $deck].log"
}
puts [format "zt_kohm = %.4f" $zt]

bench::cpu
