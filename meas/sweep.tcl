# Cf code sweep of the whole front end, shared by the trim and model benches

namespace eval sweep {}

# supply that the header sets, which the trim pins are driven at
proc sweep::supply {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd]
            || ![string is double -strict $vdd]} {
        error "no .param vdd in $header"
    }
    return $vdd
}

# the circuit as benches/ac.sp places it, at one code
proc sweep::circuit {root header netlist code photo_ac} {
    set params {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend params "cf$bit=[expr {($code >> $bit) & 1}]"
    }
    return [string cat \
        ".include $header\n" \
        ".include $netlist\n" \
        ".param [join $params]\n" \
        ".include [file join $root benches fixture.spice]\n" \
        ".include [file join $root benches frontend.spice]\n" \
        "iph photo 0 dc 0 ac $photo_ac\n"]
}

# AC response of every code in one ngspice run, written to NAME.raw in the
# folder. Returns one dict a code: code, zt, bw, peaking and the frequency of
# the largest response (top).
proc sweep::codes {root folder header netlist corner name midband_freq} {
    set vdd [sweep::supply $header]
    set deck [file join $folder $name.sp]
    set raw [file join $folder $name.raw]

    # appendwrite adds to whatever file is there, so an old one goes first.
    file delete -force $raw
    set channel [open $deck w]
    puts -nonewline $channel [string cat \
        "Cf code sweep over codes 0 to 15 at $corner\n" \
        ".options num_threads=1\n" \
        [sweep::circuit $root $header $netlist 0 1] \
        "\n" \
        ".control\n" \
        "set filetype=ascii\n" \
        "set appendwrite\n" \
        "let code = 0\n" \
        "while code < 16\n" \
        "  let level0 = (code - 2 * floor(code / 2)) * $vdd\n" \
        "  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * $vdd\n" \
        "  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * $vdd\n" \
        "  let level3 = floor(code / 8) * $vdd\n" \
        "  alter vcf0 dc = \$&level0\n" \
        "  alter vcf1 dc = \$&level1\n" \
        "  alter vcf2 dc = \$&level2\n" \
        "  alter vcf3 dc = \$&level3\n" \
        "  ac dec 40 1e5 1e9\n" \
        "  write [file tail $raw] v(out)\n" \
        "  echo \"sweep code \$&code plot \$curplot\"\n" \
        "  let code = code + 1\n" \
        "end\n" \
        ".endc\n" \
        ".end\n"]
    close $channel
    set log [ngspice::run $deck $folder]

    # Every code must have run its own analysis, or a failed one could leave
    # the previous code's plot to be written again.
    set seen {}
    foreach {line number plot} [regexp -all -line -inline {^sweep code (\d+) plot (\S+)$} $log] {
        lappend seen $plot
    }
    if {[llength $seen] != 16 || [llength [lsort -unique $seen]] != 16} {
        error "the sweep ran [llength [lsort -unique $seen]] distinct analyses, not 16; see [file rootname $deck].log"
    }
    set plots [raw::read $raw]
    if {[llength $plots] != 16} {
        error "$raw holds [llength $plots] plots, not 16"
    }

    set rows {}
    set code 0
    foreach plot $plots {
        if {[catch {
            set freqs [raw::scale $plot]
            set mags [raw::magnitude $plot v(out)]
            set midband [meas::value_at $freqs $mags $midband_freq]
            set bandwidth [meas::bandwidth $freqs $mags $midband]
            set peaking [meas::peaking_db $freqs $mags $midband]
        } message]} {
            error "code $code: $message"
        }
        set top [lindex $freqs [lindex [lsort -real -decreasing -indices $mags] 0]]
        lappend rows [dict create code $code zt $midband bw $bandwidth peaking $peaking top $top]
        incr code
    }

    # A sweep in which the code changes nothing means the trim pins never moved.
    if {[llength [lsort -unique [lmap row $rows {format %.6g [dict get $row bw]}]]] == 1} {
        error "every code gave the same bandwidth; the Cf trim pins had no effect"
    }
    return $rows
}
