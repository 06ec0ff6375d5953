# Bias start-up of the whole front end from fast and slow supply ramps

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name startup
interp alias {} fail {} bench::fail

set fixture [file join $root benches fixture.spice]
set idle_pins [file join $root benches idle_pins.spice]
set inputs [bench::inputs $fixture $idle_pins]
dict with inputs {}

set text [bench::text $netlist]

# The beta multiplier's degenerated side runs into nsrc, inside the bias
# block in the schematic and in the one flat subcircuit of the extraction.
if {[catch {netlist::body $text tia_bias}]} {
    lassign {tia_afe xbias_nsrc xafe} cell net scope
} else {
    lassign {tia_bias nsrc xafe.xbias} cell net scope
}
if {[catch {netlist::ammeter $text $cell $net vreference} metered]} {
    fail $metered
}
set metered_file [file join $folder startup.spice]
set channel [open $metered_file w]
puts $channel $metered
close $channel

if {[catch {sweep::supply $header} vdd]} {
    fail $vdd
}

# Both ramps run in one deck, one transient each, and each is read at
# 150 us, well after the front end has settled. The front end runs from the
# ramp, so the fixture's own vdd source is left without a load.
set deck [file join $folder startup.sp]
set channel [open $deck w]
puts $channel [string cat \
    "Front end started from a 100 ns and a 100 us supply ramp at $corner\n" \
    ".options num_threads=1\n" \
    ".include $header\n" \
    ".include $metered_file\n" \
    ".param cf0=0 cf1=0 cf2=0 cf3=0\n" \
    ".include $fixture\n" \
    ".include $idle_pins\n" \
    "vramp supply 0 pwl(0 0 100n $vdd)\n" \
    "xafe supply 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp dc_en test_en in dcc_gate dcc_gate tia_afe\n" \
    "iph photo 0 dc 0\n" \
    ".control\n" \
    "save i(v.$scope.vreference) i(vramp)\n" \
    "tran 10n 150u 0 200n\n" \
    "let last = length(time) - 1\n" \
    "let branch = i(v.$scope.vreference)\[last\]\n" \
    "let supply = -i(vramp)\[last\]\n" \
    "echo \"part fast_branch \$&branch\"\n" \
    "echo \"part fast_supply \$&supply\"\n" \
    "echo \"part fast_plot \$curplot\"\n" \
    "alter @vramp\[pwl\] = \[ 0 0 100u $vdd \]\n" \
    "tran 10n 150u 0 200n\n" \
    "let last = length(time) - 1\n" \
    "let branch = i(v.$scope.vreference)\[last\]\n" \
    "let supply = -i(vramp)\[last\]\n" \
    "echo \"part slow_branch \$&branch\"\n" \
    "echo \"part slow_supply \$&supply\"\n" \
    "echo \"part slow_plot \$curplot\"\n" \
    ".endc\n" \
    ".end"]
close $channel
if {[catch {ngspice::run $deck $folder} log]} {
    fail $log
}

proc echoed {log name} {
    if {![regexp -line "^part $name (\\S+)\\s*\$" $log -> value]
            || ![string is double -strict $value]} {
        fail "the deck's log has no number for $name"
    }
    return $value
}

# A transient that did not run would leave the other's plot to be read.
if {![regexp -line {^part fast_plot (\S+)$} $log -> fast_plot]
        || ![regexp -line {^part slow_plot (\S+)$} $log -> slow_plot]
        || $fast_plot eq $slow_plot} {
    fail "the two ramps did not run two transients"
}

foreach ramp {fast slow} {
    set branch($ramp) [echoed $log ${ramp}_branch]
    set supply($ramp) [echoed $log ${ramp}_supply]
    puts [format "%s ramp: degenerated side %.3f uA, front end's supply %.3f mA" \
        $ramp [expr {$branch($ramp) * 1e6}] [expr {$supply($ramp) * 1e3}]]
}

# With the ambient loop and the self-test on from power-up, the loop must stay
# off while the bias starts, and the self-test must still pass. Only the fast
# ramp runs this way. The clock starts 10 us after the ramp, because out is
# still settling toward its dark level for several microseconds after
# power-up, and the sequence samples it two clocks after its first edge. The
# sequencer has no power-on reset; here Verilator starts its flip-flops at 0,
# which a chip does not guarantee, so the datasheet asks for test_en low while
# the supply comes up.
set ip_file [file join $folder tia_ip.spice]
set channel [open $ip_file w]
puts $channel [string map [list {$ROOT} $root] [bench::text [file join $root spice tia_ip.spice]]]
close $channel
set mode_deck [file join $folder startup_modes.sp]
set channel [open $mode_deck w]
puts $channel [string cat \
    "Front end started from a 100 ns ramp with dc_en and test_en high at $corner\n" \
    ".options num_threads=1\n" \
    ".include $header\n" \
    ".include $metered_file\n" \
    ".include $ip_file\n" \
    ".param cf0=0 cf1=0 cf2=0 cf3=1\n" \
    ".include $fixture\n" \
    "vramp supply 0 pwl(0 0 100n $vdd)\n" \
    "vclk clksrc 0 pulse(0 $vdd 10u 0.5n 0.5n 24.5n 50n)\n" \
    "rclk clksrc clk 50\n" \
    "rdcen supply dc_en 1k\n" \
    "rtesten supply test_en 1k\n" \
    "xafe supply 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp dc_en test_en in gate gate tia_afe\n" \
    "xseq 0 clk test_en comp pass strobe sel_hi sel_lo inject sample tia_seq_io\n" \
    "cpass pass 0 5f\n" \
    "iph photo 0 dc 0\n" \
    ".control\n" \
    "save i(v.$scope.vreference) v(pass) v(gate) v(in)\n" \
    "tran 5n 12u 0 10n\n" \
    "let last = length(time) - 1\n" \
    "let branch = i(v.$scope.vreference)\[last\]\n" \
    "meas tran passlevel find v(pass) at=11.9u\n" \
    "meas tran gateleast min v(gate) from=100n\n" \
    "meas tran inlast find v(in) at=11.9u\n" \
    "echo \"part mode_branch \$&branch\"\n" \
    "echo \"part mode_pass \$&passlevel\"\n" \
    "echo \"part mode_gate \$&gateleast\"\n" \
    "echo \"part mode_in \$&inlast\"\n" \
    ".endc\n" \
    ".end"]
close $channel
if {[catch {ngspice::run $mode_deck $folder} log]} {
    fail $log
}
set mode_branch [echoed $log mode_branch]
set mode_pass [expr {[echoed $log mode_pass] > $vdd / 2.0 ? 1 : 0}]
puts [format "modes on from power-up: degenerated side %.3f uA, source's gate at least %.3f V after the ramp, in %.3f V, pass %d" \
    [expr {$mode_branch * 1e6}] [echoed $log mode_gate] [echoed $log mode_in] $mode_pass]

# The PMOS mirror has four units a side. The row reads the reference as two
# units' worth (20 uA by design), the copy that the bias block's own bench
# reads, so the side's current is halved.
set least [expr {min($branch(fast), $branch(slow)) / 2.0}]
puts [format "ibias_ua = %.3f" [expr {$least * 1e6}]]
puts [format "mode_ibias_ua = %.3f" [expr {$mode_branch / 2.0 * 1e6}]]
puts "mode_pass = $mode_pass"

bench::cpu
