# Wiring share of the in-to-a coupling and the worst switched net

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set bank [read_case bank_coupling.spice]

test coupling-fit {
    expect_equal [coupling::fit {1 2 4 8} {3 5 9 17}] {2.0 1.0} "exact line"
    expect_error {coupling::fit {1} {2}} {*two or more points*}
    expect_error {coupling::fit {2 2} {1 3}} {*no slope*}
}

test coupling-wiring-share {
    set found [coupling::in_a_wiring $bank front in a {bottom0 bottom1 bottom2 bottom3} {1 2 4 8} 4]
    expect_near [dict get $found total] 3.3e-15 1e-9 "total"
    expect_near [dict get $found unit] 0.7e-15 1e-9 "one unit's fringe"
    expect_near [dict get $found wiring] 0.5e-15 1e-9 "wiring"
}

test coupling-worst-switched {
    lassign [coupling::worst $bank front {in gate} {sample strobe}] net farads
    expect_equal $net sample "sample, summed over in and gate, beats strobe"
    expect_near $farads 0.03e-15 1e-9 "in and gate summed"
    lassign [coupling::worst $bank front {in} {sample strobe}] net farads
    expect_equal $net strobe "strobe alone from in"
}

test coupling-missing-net {
    expect_error {coupling::in_a_wiring $bank front in a {bottom0 bottom9} {1 2} 4} {*net bottom9 does not appear*}
    expect_error {coupling::worst $bank front {in} {clk}} {*net clk does not appear*}
}
