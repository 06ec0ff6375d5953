# Datasheet plots from the runs of `make plots`, drawn with gnuplot
#
#   tclsh doc/plots.tcl response|noise|selftest|ambient|eye RUN_FOLDER PNG
#   tclsh doc/plots.tcl layout PICTURE PNG

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas raw.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot ff_hot_high tt_cold_high}
}

# The one run folder of a bench at a corner under a signoff --out folder
proc plots::run_folder {out bench corner} {
    set found [glob -nocomplain -types d [file join $out * $bench $corner]]
    if {[llength $found] != 1} {
        error "$out holds [llength $found] run folders of $bench at $corner, not one"
    }
    return [lindex $found 0]
}

# The Cf code that the trim bench chose, from its log
proc plots::chosen_code {log} {
    if {![file readable $log]} {
        error "cannot read $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set codes [regexp -all -line -inline {^cf_code = (\S+)$} $text]
    if {[llength $codes] == 0} {
        error "$log has no cf_code line"
    }
    if {[llength $codes] > 2} {
        error "$log has [expr {[llength $codes] / 2}] cf_code lines"
    }
    set code [lindex $codes 1]
    if {![string is digit -strict $code] || $code > 15} {
        error "$log gives cf_code = $code, not a code from 0 to 15"
    }
    return [scan $code %d]
}

# An eye file: two columns (ns, V), a blank line between traces. Returns the
# traces, each a list of {time level} pairs.
proc plots::read_eye {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set traces {}
    set trace {}
    set number 0
    foreach line [concat $lines {{}}] {
        incr number
        set line [string trim $line]
        if {[string match #* $line]} continue
        if {$line eq ""} {
            if {[llength $trace] == 1} {
                error "$path line [expr {$number - 1}]: a trace of one point"
            }
            if {[llength $trace] > 0} {
                lappend traces $trace
            }
            set trace {}
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "$path line $number: expected a time and a level, got '$line'"
        }
        lassign $fields time level
        if {$time < -1e-3 || $time > 20.001} {
            error "$path line $number: time $time ns is outside the two unit intervals"
        }
        lappend trace [list $time $level]
    }
    if {[llength $traces] == 0} {
        error "$path holds no trace"
    }
    return $traces
}

# The commit that the plots come from, and whether files other than the
# plots themselves differed from it
proc plots::commit {} {
    global root
    if {[catch {
        set commit [exec git -C $root rev-parse --short HEAD]
        set changed [exec git -C $root status --porcelain --untracked-files=no -- . :!doc/plots]
    }]} {
        return "an unknown commit"
    }
    if {$changed ne ""} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

proc plots::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A PNG text chunk after the header chunk, saying where the picture came from
proc plots::stamp {png source} {
    set channel [open $png rb]
    set bytes [read $channel]
    close $channel
    if {[string range $bytes 1 3] ne "PNG" || [string range $bytes 12 15] ne "IHDR"} {
        error "$png is not a PNG file"
    }
    set text "Comment\0Written by doc/plots.tcl in make plots, from $source at [plots::commit]"
    set chunk [string cat tEXt [encoding convertto iso8859-1 $text]]
    set chunk [string cat [binary format I [expr {[string length $chunk] - 4}]] $chunk \
        [binary format I [expr {[zlib crc32 $chunk] & 0xffffffff}]]]
    set channel [open $png wb]
    puts -nonewline $channel [string cat [string range $bytes 0 32] $chunk [string range $bytes 33 end]]
    close $channel
}

# Data and commands go to build/plots/gnuplot, each with a line naming
# the command that wrote it.
proc plots::draw {name data commands png source {terminal {pngcairo size 640,400 font 'sans,10'}}} {
    global root argv
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed, and make plots needs it"
    }
    set folder [file join $root build plots gnuplot]
    set header "# written by doc/plots.tcl: tclsh doc/plots.tcl $argv\n"
    set data_path [file join $folder $name.dat]
    set script_path [file join $folder $name.gp]
    if {$data ne ""} {
        plots::write $data_path [string cat $header $data]
    }
    plots::write $script_path [string cat $header \
        "set terminal $terminal\n" \
        "set output '[file normalize $png]'\n" \
        "data = '$data_path'\n" \
        "set termoption noenhanced\n" \
        "set grid\n" \
        "set key Left reverse\n" \
        "set linetype 1 lc rgb '#1f77b4'\n" \
        "set linetype 2 lc rgb '#d62728'\n" \
        "set linetype 3 lc rgb '#2ca02c'\n" \
        "set linetype 4 lc rgb '#ff7f0e'\n" \
        "set linetype 5 lc rgb '#9467bd'\n" \
        $commands]
    file mkdir [file dirname $png]
    if {[catch {exec gnuplot $script_path} message]} {
        file delete $png
        error "gnuplot failed on $script_path: $message"
    }
    plots::stamp $png $source
    puts "plots: $png from $source"
}

# transimpedance at the trimmed code
proc plots::response {out png} {
    variable corners
    set data ""
    set lines {}
    set index 0
    foreach corner $corners {
        set folder [plots::run_folder $out trim $corner]
        set code [plots::chosen_code [file join $folder command.log]]
        set sweeps [raw::read [file join $folder trim_ac.raw]]
        if {[llength $sweeps] != 16} {
            error "$folder/trim_ac.raw holds [llength $sweeps] plots, not 16"
        }
        set sweep [lindex $sweeps $code]
        append data "# $corner, Cf code $code: frequency (Hz), transimpedance (dBOhm)\n"
        foreach freq [raw::scale $sweep] size [raw::magnitude $sweep v(out)] {
            append data "$freq [expr {20 * log10($size)}]\n"
        }
        append data \n\n
        lappend lines "data index $index using 1:2 with lines lw 1.5 title '$corner, code $code'"
        incr index
    }
    plots::draw response $data [string cat \
        "set title 'Transimpedance at the trimmed Cf code, front end extracted whole, [plots::commit]'\n" \
        "set logscale x\n" \
        "set format x '%.0s%cHz'\n" \
        "set xrange \[1e5:1e9\]\n" \
        "set xlabel 'frequency'\n" \
        "set ylabel 'transimpedance (dBOhm)'\n" \
        "set key bottom left\n" \
        "plot [join $lines {, }]\n"] $png "the trim runs in $out"
}

# input-referred noise density at the trimmed code
proc plots::noise {out png} {
    variable corners
    set data ""
    set lines {}
    set index 0
    foreach corner $corners {
        set folder [plots::run_folder $out trim $corner]
        set code [plots::chosen_code [file join $folder command.log]]
        set spectrum [lindex [raw::read [file join $folder trim_noise.raw]] 0]
        append data "# $corner, Cf code $code: frequency (Hz), input noise (pA/rtHz)\n"
        foreach freq [raw::scale $spectrum] density [raw::real $spectrum inoise_spectrum] {
            append data "$freq [expr {$density * 1e12}]\n"
        }
        append data \n\n
        lappend lines "data index $index using 1:2 with lines lw 1.5 title '$corner, code $code'"
        incr index
    }
    plots::draw noise $data [string cat \
        "set title 'Input noise current at the trimmed Cf code, front end extracted whole, [plots::commit]'\n" \
        "set logscale xy\n" \
        "set format x '%.0s%cHz'\n" \
        "set xrange \[1e3:4e7\]\n" \
        "set xlabel 'frequency'\n" \
        "set ylabel 'noise current density (pA/rtHz)'\n" \
        "set key top center\n" \
        "plot [join $lines {, }]\n"] $png "the trim runs in $out"
}

# self-test sequence at tt
proc plots::selftest {out png} {
    set folder [plots::run_folder $out top tt]
    set path [file join $folder top.raw]
    set run [lindex [raw::read $path] 0]

    # A vector that a let has replaced by one value is written with dims=1,
    # and its waveform is gone.
    set channel [open $path r]
    set head [read $channel 2000]
    close $channel
    if {[regexp -line {^\s+\d+\s+(\S+)\s+\S+\s+dims=1} $head -> name]} {
        error "$path holds one value of $name, not its waveform"
    }
    set data "# time (us), out (V), inject (V), pass (V)\n"
    foreach time [raw::scale $run] level [raw::real $run v(out)] \
            inject [raw::real $run v(xip.inject)] pass [raw::real $run v(pass)] {
        append data "[expr {$time * 1e6}] $level $inject $pass\n"
    }
    plots::draw selftest $data [string cat \
        "set multiplot title 'Self-test sequence at tt, front end extracted whole, [plots::commit]'\n" \
        "set xrange \[1.0:2.6\]\n" \
        "set lmargin 10\n" \
        "set rmargin 3\n" \
        "set origin 0, 0.38\n" \
        "set size 1, 0.55\n" \
        "set format x ''\n" \
        "set ylabel 'out (V)'\n" \
        "set key top left\n" \
        "plot data using 1:2 with lines lw 1.5 title 'out'\n" \
        "set origin 0, 0\n" \
        "set size 1, 0.4\n" \
        "set format x '%g'\n" \
        "set xlabel 'time (us)'\n" \
        "set ylabel 'level (V)'\n" \
        "set yrange \[-0.2:2.2\]\n" \
        "plot data using 1:3 with lines lw 1.5 title 'inject', " \
        "data using 1:4 with lines lw 1.5 dashtype 2 title 'pass'\n" \
        "unset multiplot\n"] $png "the top run in $folder"
}

# out and the ambient source's current while the DC photocurrent steps from 0
# to 200 uA and back, at tt
proc plots::ambient {out png} {
    set folder [plots::run_folder $out ambient_step tt]
    set run [lindex [raw::read [file join $folder ambient_step.raw]] 0]
    set data "# time (us), out (V), source (uA)\n"
    foreach time [raw::scale $run] level [raw::real $run v(out)] \
            source [raw::real $run i(vmeter)] {
        append data "[expr {$time * 1e6}] $level [expr {$source * 1e6}]\n"
    }
    plots::draw ambient $data [string cat \
        "set multiplot title 'Ambient steps of 200 uA at tt, front end extracted whole, [plots::commit]'\n" \
        "set xrange \[0:310\]\n" \
        "set lmargin 10\n" \
        "set rmargin 3\n" \
        "set origin 0, 0.45\n" \
        "set size 1, 0.48\n" \
        "set format x ''\n" \
        "set ylabel 'out (V)'\n" \
        "set key top right\n" \
        "plot data using 1:2 with lines lw 1.5 title 'out'\n" \
        "set origin 0, 0\n" \
        "set size 1, 0.47\n" \
        "set format x '%g'\n" \
        "set xlabel 'time (us)'\n" \
        "set ylabel 'source (uA)'\n" \
        "plot data using 1:3 with lines lw 1.5 title 'source into in'\n" \
        "unset multiplot\n"] $png "the ambient_step run in $folder"
}

# PRBS7 eye of the behavioural model. Its 127 noisy traces are drawn by the
# png terminal, without antialiasing, which keeps the file small.
proc plots::eye {out png} {
    set folder [plots::run_folder $out model tt]
    set traces [plots::read_eye [file join $folder eye.txt]]
    set data "# [llength $traces] traces: time (ns), out (V)\n"
    foreach trace $traces {
        foreach point $trace {
            append data [join $point] \n
        }
        append data \n
    }
    plots::draw eye $data [string cat \
        "set title 'PRBS7 eye at 100 Mb/s and 2 uA peak, behavioural model at tt, [plots::commit]'\n" \
        "set xrange \[0:20\]\n" \
        "set xlabel 'time (ns)'\n" \
        "set ylabel 'out (V)'\n" \
        "plot data using 1:2 with lines lc rgb '#1f5fa0' notitle\n"] \
        $png "the model run in $folder" {png size 640,400}
}

# a block's layout picture, framed with axes in um
proc plots::layout {picture png} {
    set box $picture.box
    if {![file readable $box]} {
        error "cannot read $box"
    }
    set channel [open $box r]
    set lines [lsearch -all -inline -not [split [string trim [read $channel]] \n] #*]
    close $channel
    if {[llength $lines] != 1 || [llength [lindex $lines 0]] != 7} {
        error "$box does not hold one line of a cell, its box and the picture's size"
    }
    lassign [lindex $lines 0] cell left bottom right top width height
    set dx [expr {($right - $left) / $width}]
    set dy [expr {($top - $bottom) / $height}]
    plots::draw layout "" [string cat \
        "set title 'Layout of $cell as drawn, [plots::commit]'\n" \
        "unset grid\n" \
        "set size ratio -1\n" \
        "set xrange \[$left:$right\]\n" \
        "set yrange \[$bottom:$top\]\n" \
        "set xlabel 'x (um)'\n" \
        "set ylabel 'y (um)'\n" \
        "plot '[file normalize $picture]' binary filetype=png dx=$dx dy=$dy" \
        " origin=($left,$bottom) with rgbimage notitle\n"] $png "the layout picture $picture"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh doc/plots.tcl response|noise|selftest|ambient|eye RUN_FOLDER PNG, or layout PICTURE PNG"
    if {[llength $argv] != 3 || [lindex $argv 0] ni {response noise selftest ambient eye layout}} {
        puts stderr $usage
        exit 1
    }
    lassign $argv kind first second
    if {[catch {plots::$kind $first $second} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
