# Coupling between nets of an extracted subcircuit

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set extracted [read_case extracted_cell.spice]

test netlist-coupling {
    set found [netlist::coupling $extracted core {{in a} {b in} {gate b}}]
    expect_near [dict get $found {in a}] 0.4e-15 1e-9 "in to a"
    expect_near [dict get $found {b in}] 1.5e-15 1e-9 "b to in, continued line"
    expect_equal [dict get $found {gate b}] 0.0 "gate to b"
}

test netlist-other-cell-apart {
    set found [netlist::coupling $extracted other {{in a}}]
    expect_near [dict get $found {in a}] 1e-12 1e-9 "the other cell's own capacitor"
}

test netlist-numbers {
    expect_near [netlist::number 2.5f] 2.5e-15 1e-12
    expect_near [netlist::number 1meg] 1e6 1e-12
    expect_near [netlist::number 3e-16] 3e-16 1e-12
    expect_error {netlist::number abc} {*not a SPICE number*}
}

test netlist-missing-net {
    expect_error {netlist::coupling $extracted core {{in c}}} {*net c does not appear*}
}

test netlist-missing-cell {
    expect_error {netlist::coupling $extracted tia_core {{in a}}} {*no subcircuit tia_core*}
}

test netlist-schematic-refused {
    set schematic ".subckt core in a\nX0 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    expect_error {netlist::coupling $schematic core {{in a}}} {*not an extracted netlist*}
}

test netlist-cut-off {
    set cut ".subckt core in a\nC0 in a 1f\n"
    expect_error {netlist::coupling $cut core {{in a}}} {*no .ends*}
}

test netlist-cut-at-gates {
    set cut [netlist::cut $extracted core b 1 0]
    set lines [split $cut \n]
    expect_equal [lsearch -inline [lmap line $lines {string trim $line}] X1*] \
        "X1 a b_cut vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15" "the gate on b moves"
    expect_equal [lsearch -inline [lmap line $lines {string trim $line}] X0*] \
        "X0 b gate x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15" "a drain on b stays"
    set ends [lsearch -exact $lines .ends]
    expect_equal [lrange $lines $ends-2 $ends] \
        {{vloopprobe b b_cut dc 0 ac 1} {iloopinject 0 b_cut dc 0 ac 0} .ends} "probe and source in core"
    expect_equal [llength [lsearch -all $lines vloopprobe*]] 1 "the other cell has no probe"
    expect_near [dict get [netlist::coupling $cut core {{b in}}] {b in}] 1.5e-15 1e-9 "continued line kept"
}

test netlist-cut-needs-a-gate {
    expect_error {netlist::cut $extracted core a 1 0} "*no MOSFET gate on net a*"
    expect_error {netlist::cut $extracted missing b 1 0} "*no subcircuit missing*"
    expect_error {netlist::cut ".subckt core b\nX1 a b vss vss nfet\n" core b 1 0} "*no .ends*"
}

set metered [read_case meter_cell.spice]

test netlist-ammeter-known-answer {
    set result [netlist::ammeter $metered bias nsrc vmeter]
    set lines [lmap line [split $result \n] {string trim $line}]
    expect_equal [lsearch -inline $lines X1*] "X1 vdd vdd nsrc_meter vss test_nfet w=2 l=1" "a source on nsrc moves"
    expect_equal [lsearch -inline $lines X2*] "X2 nsrc_meter vdd vdd vss test_nfet w=2 l=1" "a drain on nsrc moves"
    expect_equal [lsearch -inline $lines X3*] "X3 vdd nsrc vss vss test_nfet w=2 l=1" "a gate on nsrc stays"
    expect_equal [lsearch -inline $lines I1*] "I1 vdd nsrc 10u" "the current source stays"
    set ends [lsearch $lines .ends*]
    expect_equal [lrange $lines $ends-1 $ends] {{vmeter nsrc_meter nsrc dc 0} {.ends bias}} "ammeter in bias"
    expect_equal [lsearch -inline $lines "X1 nsrc nsrc 0 0*"] "X1 nsrc nsrc 0 0 test_nfet w=2 l=1" "the other cell is untouched"

    # The ammeter reads the two channels' current, which is what R1 carries
    # less the 10 uA source.
    set deck [file join $scratch meter.sp]
    set channel [open $deck w]
    puts $channel [string cat \
        "Ammeter in series with two channels\n" \
        ".options num_threads=1\n" \
        ".model test_nmos nmos level=1 vto=0.5 kp=100u\n" \
        ".subckt test_nfet d g s b w=1 l=1\n" \
        "m1 d g s b test_nmos w={w * 1u} l={l * 1u}\n" \
        ".ends test_nfet\n" \
        $result "\n" \
        "vdd vdd 0 1.8\n" \
        "xbias vdd 0 bias\n" \
        ".control\n" \
        "op\n" \
        "let meter = i(v.xbias.vmeter)\n" \
        "let resistor = v(xbias.nsrc) / 1000\n" \
        "echo \"meter \$&meter resistor \$&resistor\"\n" \
        ".endc\n" \
        ".end"]
    close $channel
    set log [ngspice::run $deck $scratch]
    if {![regexp -line {^meter (\S+) resistor (\S+)$} $log -> meter resistor]} {
        error "no currents in the log"
    }
    expect_within $resistor 0.5e-3 0.45e-3 "R1's current"
    expect_near $meter [expr {$resistor - 10e-6}] 1e-6 "ammeter current"
}

test netlist-ammeter-missing-net {
    expect_error {netlist::ammeter $metered bias xbias_nsrc vmeter} "*net xbias_nsrc does not appear in bias*"
    set gate_only ".subckt bias a\nX1 0 a 0 0 test_nfet\nR1 a 0 1k\n.ends\n"
    expect_error {netlist::ammeter $gate_only bias a vmeter} "*no MOSFET drain or source on net a*"
}

test netlist-ammeter-missing-cell {
    expect_error {netlist::ammeter $metered tia_bias nsrc vmeter} "*no subcircuit tia_bias*"
    expect_error {netlist::ammeter ".subckt bias nsrc\nX1 a b nsrc 0 nfet\n" bias nsrc vmeter} "*no .ends*"
}

test netlist-element {
    set text ".subckt top a b\nX1 a b vss sky130_fd_pr__res_high_po_0p35 l=20\nC1 a\n+ b 1f\n.ends\n"
    expect_equal [netlist::element $text top c1] {C1 a b 1f} "element with a continuation line"
    expect_equal [lindex [netlist::element $text top x1] 4] sky130_fd_pr__res_high_po_0p35 "model of a device"
    expect_error {netlist::element $text top x2} "*no element x2*"
}
