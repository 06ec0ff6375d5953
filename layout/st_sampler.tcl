# Layout of the self-test sampler

set top st_sampler
source [file join [file dirname [info script]] draw.tcl]

set nmin {w 0.42 l 0.15 nf 1}
set pmin {w 0.84 l 0.15 nf 1}
set pstack {w 1.68 l 0.15 nf 1}

# Input buffers, one inverter pair for each control line
set y 1.0
lassign [trackset $y {sample inject sel_lo sel_hi sample_b inject_b sel_lo_b sel_hi_b}] lower1 y
set row1 [expr {$y + 0.8}]
set parts {}
set models {}
foreach line {sample inject sel_lo sel_hi} {
    lappend parts \
        [list ${line}_N1 nfet_01v8 $nmin [list ${line}_b vss] $line vss l] \
        [list ${line}_P1 pfet_01v8 $pmin [list ${line}_b vdd] $line vdd l] \
        [list ${line}_N2 nfet_01v8 $nmin [list ${line}_on vss] ${line}_b vss l] \
        [list ${line}_P2 pfet_01v8 $pmin [list ${line}_on vdd] ${line}_b vdd l]
}
proc centred {x parts} {
    set models {}
    foreach part $parts {lappend models [lindex $part 1] [lindex $part 2]}
    set placed {}
    foreach part $parts cx [lineup $x $models] {
        lappend placed [linsert $part 3 $cx]
    }
    return $placed
}
set parts1 [centred 2.0 $parts]
set top1 $row1
foreach part $parts1 {
    lassign [footprint [lindex $part 1] {*}[lindex $part 2] topc 0 viagl 100] w h
    set top1 [expr {max($top1, $row1 + $h)}]
}
lassign [trackset [expr {$top1 + 0.8}] {vss vdd sample_b inject_b sel_lo_b sel_hi_b
    sample_on inject_on sel_lo_on sel_hi_on}] upper1 y
slice $row1 $parts1 $upper1 $lower1

# NOR gates that open the out switch and hold C2 on thr_com, each with its
# output inverter
lassign [trackset [expr {$y + 1.2}] {sample_on inject_on connect_b sel_lo_on sel_hi_on com}] lower2 y
set row2 [expr {$y + 0.8}]
set parts [list \
    [list CN_N1 nfet_01v8 $nmin {connect_b vss} sample_on vss l] \
    [list CN_P1 pfet_01v8 $pstack {connect_stack vdd} sample_on vdd l] \
    [list CN_N2 nfet_01v8 $nmin {connect_b vss} inject_on vss l] \
    [list CN_P2 pfet_01v8 $pstack {connect_b connect_stack} inject_on vdd l] \
    [list CN_N3 nfet_01v8 $nmin {connect vss} connect_b vss l] \
    [list CN_P3 pfet_01v8 $pmin {connect vdd} connect_b vdd l] \
    [list CM_N1 nfet_01v8 $nmin {com vss} sel_lo_on vss l] \
    [list CM_P1 pfet_01v8 $pstack {com_stack vdd} sel_lo_on vdd l] \
    [list CM_N2 nfet_01v8 $nmin {com vss} sel_hi_on vss l] \
    [list CM_P2 pfet_01v8 $pstack {com com_stack} sel_hi_on vdd l] \
    [list CM_N3 nfet_01v8 $nmin {com_b vss} com vss l] \
    [list CM_P3 pfet_01v8 $pmin {com_b vdd} com vdd l]]
set parts2 [centred 2.0 $parts]
set top2 $row2
foreach part $parts2 {
    lassign [footprint [lindex $part 1] {*}[lindex $part 2] topc 0 viagl 100] w h
    set top2 [expr {max($top2, $row2 + $h)}]
}
lassign [trackset [expr {$top2 + 0.8}] {vss vdd connect_b connect_stack connect com com_stack com_b}] upper2 y
slice $row2 $parts2 $upper2 $lower2

# Switches. The out and thr_com switches and the two reset switches are
# mirror images about the axis of the capacitor array.
set axis 22.0
lassign [trackset [expr {$y + 1.2}] {connect connect_b sample_on sample_b com com_b
    sel_lo_on sel_lo_b sel_hi_on sel_hi_b}] lower3 y
set row3 [expr {$y + 0.8}]
set right {
    RM_P pfet_01v8_lvt {w 0.42 l 0.35 nf 1} {inm thr_com} sample_b vdd r
    RM_N nfet_01v8_lvt {w 0.42 l 0.15 nf 1} {inm thr_com} sample_on vss r
    COM_P pfet_01v8_lvt {w 0.84 l 0.35 nf 1} {far_thr thr_com} com_b vdd r
    COM_N nfet_01v8_lvt {w 0.84 l 0.15 nf 1} {far_thr thr_com} com vss r
    LO_N nfet_01v8_lvt {w 0.84 l 0.15 nf 1} {far_thr thr_lo} sel_lo_on vss r
    LO_P pfet_01v8_lvt {w 0.84 l 0.35 nf 1} {far_thr thr_lo} sel_lo_b vdd r
    HI_N nfet_01v8_lvt {w 0.84 l 0.15 nf 1} {far_thr thr_hi} sel_hi_on vss r
    HI_P pfet_01v8_lvt {w 0.84 l 0.35 nf 1} {far_thr thr_hi} sel_hi_b vdd r
}
set left {
    RP_P pfet_01v8_lvt {w 0.42 l 0.35 nf 1} {thr_com inp} sample_b vdd l
    RP_N nfet_01v8_lvt {w 0.42 l 0.15 nf 1} {thr_com inp} sample_on vss l
    OUT_P pfet_01v8_lvt {w 1 l 0.35 nf 1} {out far_out} connect_b vdd l
    OUT_N nfet_01v8_lvt {w 1 l 0.15 nf 1} {out far_out} connect vss l
}
set parts3 [mirrored $axis [expr {$axis + 1.0}] $right $left]
set top3 [height $row3 $parts3]
lassign [trackset [expr {$top3 + 0.8}] {{far_out far_thr} {inp inm} thr_com out thr_lo thr_hi vss vdd}] upper3 y
slice $row3 $parts3 $upper3 $lower3

# C1 and C2 as four 5 um units each, on a checkerboard of two columns and four
# rows inside a ring of dummies. The inner columns face each other with the
# bottom-plate contacts, so the array and its straps are mirror images about
# the axis with C1 and C2 exchanged.
set unit 5
set pitchy 7.5
set half 2.1
set columns [list \
    [expr {$axis - $half - 6.86 - 6.7}] 1 \
    [expr {$axis - $half - 6.86}] 0 \
    [expr {$axis + $half + 1.46}] 1 \
    [expr {$axis + $half + 1.46 + 6.7}] 0]
set inbar [expr {$y + 6.0}]
set inmbar [expr {$y + 2.6}]
set arrayy [expr {$inbar + 2.4}]
set map {
    D D D D
    D A B D
    D B A D
    D B A D
    D A B D
    D D D D
}
footprint cap_mim_m3_1 w $unit l $unit
lassign $::made([list cap_mim_m3_1 w $unit l $unit]) cell
for {set row 0} {$row < 6} {incr row} {
    set yu [expr {$arrayy + $pitchy * $row}]
    foreach {xu flip} $columns column {0 1 2 3} {
        set kind [lindex $map [expr {$row * 4 + $column}]]
        box [u $xu] [u $yu] [u $xu] [u $yu]
        if {$flip} {getcell $cell h} else {getcell $cell}
        identify C${row}_$column
        if {$kind eq "D"} {
            # dummy: top plate on the bottom plate's contact
            if {$flip} {
                rect metal4 [expr {$xu - 1.44}] [expr {$yu + 0.395}] [expr {$xu + 5.005}] [expr {$yu + 5.005}]
            } else {
                rect metal4 [expr {$xu + 0.395}] [expr {$yu + 0.395}] [expr {$xu + 6.84}] [expr {$yu + 5.005}]
            }
            continue
        }
        set inner [expr {$column == 1 ? -1 : 1}]
        # top plate up into the gap above, then out on metal5
        set xv [expr {$column == 1 ? $xu + 1.2 : $xu + $unit + 0.4 - 1.2}]
        set yv [expr {$yu + 6.3}]
        rect metal4 [expr {$xv - 0.4}] [expr {$yu + 5.0}] [expr {$xv + 0.4}] $yv
        via via4 $xv $yv
        lappend taps($column) [list $xv $yv [expr {$kind eq "A" ? "inp" : "inm"}]]
        # bottom plate on a metal3 finger to its column of the middle channel
        set xf [expr {$axis + ($kind eq "A" ? -0.55 : 0.55)}]
        set yf [expr {$yu + ($column == 1 ? 4.0 : 1.4)}]
        set xe [expr {$axis + $inner * $half}]
        hwire metal3 [expr {min($xe, $xf) - 0.24}] [expr {max($xe, $xf) + 0.24}] $yf 0.6
        via via2 $xf $yf
        lappend fingers($kind) $yf
    }
}
set arraytop [expr {$arrayy + $pitchy * 5 + 5.4}]

# dummies: the outer columns and the end rows joined on metal3, each half tied to vss
foreach {xu flip} $columns column {0 1 2 3} {
    if {$column == 0 || $column == 3} {
        set x1 [expr {$flip ? $xu : $xu + 1.0}]
        for {set row 0} {$row < 5} {incr row} {
            set yu [expr {$arrayy + $pitchy * $row}]
            rect metal3 $x1 [expr {$yu + 5.0}] [expr {$x1 + 4.4}] [expr {$yu + $pitchy + 0.4}]
        }
    }
}
foreach row {0 5} {
    set yu [expr {$arrayy + $pitchy * $row}]
    set xl [expr {[lindex $columns 0] + 5.0}]
    rect metal3 $xl [expr {$yu + 0.5}] [expr {[lindex $columns 2] + 0.4}] [expr {$yu + 4.9}]
    set xr [expr {[lindex $columns 6] + 0.4}]
    rect metal3 [expr {[lindex $columns 4] + 5.0}] [expr {$yu + 0.5}] $xr [expr {$yu + 4.9}]
}
set ties [list \
    [expr {[lindex $columns 0] + 2.5}] vss $upper3 \
    [expr {[lindex $columns 6] + 2.9}] vss $upper3]
foreach {xd net channel} $ties {
    set yt [dict get $channel $net]
    vwire metal3 $xd [expr {$yt - 0.2}] [expr {$arrayy + 1.0}] 0.6
    via via2 $xd $yt
    reach $net $yt $xd
}

# bottom-plate columns down to the far tracks, on metal3 below the array
foreach kind {A B} net {far_out far_thr} sign {-1 1} {
    set xf [expr {$axis + $sign * 0.55}]
    set yb [expr {$arrayy - 0.5}]
    vwire metal2 $xf [expr {$yb - 0.2}] [expr {[tcl::mathfunc::max {*}$fingers($kind)] + 0.2}] 0.38
    via via2 $xf $yb
    set yt [dict get $upper3 $net]
    vwire metal3 $xf [expr {$yt - 0.2}] [expr {$yb + 0.2}] 0.4
    via via2 $xf $yt
    reach $net $yt $xf
}

# Top plates: two metal4 columns outside the ring on each side, inp nearer on
# the left and inm nearer on the right. inp and inm cross below the array on
# metal5 and leave at the right edge.
set xl1 [expr {[lindex $columns 0] - 2.7}]
set xl2 [expr {$xl1 - 2.2}]
set xr1 [expr {[lindex $columns 6] + 6.86 + 1.24}]
set xr2 [expr {$xr1 + 2.2}]
set tapcolumn(1,inp) $xl1
set tapcolumn(1,inm) $xl2
set tapcolumn(2,inm) $xr1
set tapcolumn(2,inp) $xr2
foreach side {1 2} {
    foreach tap $taps($side) {
        lassign $tap xv yv net
        set xc $tapcolumn($side,$net)
        hwire metal5 [expr {min($xv, $xc) - 0.84}] [expr {max($xv, $xc) + 0.84}] $yv 1.6
        via via4 $xc $yv
        lappend tops($net) $xc $yv
    }
}
foreach net {inp inm} bar [list $inbar $inmbar] {
    set xs {}
    foreach {xc yv} $tops($net) {
        vwire metal4 $xc [expr {$bar - 0.4}] [expr {$yv + 0.4}] 0.8
        lappend xs $xc
    }
    foreach xc [lsort -unique -real $xs] {via via4 $xc $bar}
}
set right [expr {$xr2 + 2.0}]

# Jumpers between the channels, in lanes right of the rows
set x [expr {max([get HI_P x2], [get sel_hi_P2 x2], [get CM_P3 x2], $right) + 1.5}]
foreach net {vss vdd sample_b sample_on inject_b inject_on sel_lo_b sel_lo_on sel_hi_b sel_hi_on
             connect_b connect com com_b} {
    jump $net $x
    set x [expr {$x + 0.8}]
}
set edge [expr {$x + 1.0}]

# inp and inm to the reset switches and the right edge
foreach net {inp inm} bar [list $inbar $inmbar] sign {-1 1} {
    hwire metal5 [expr {min($tapcolumn(1,$net), $tapcolumn(2,$net)) - 0.84}] $edge $bar 1.6
    set xd [expr {$axis + $sign * 2.2}]
    stack $xd $bar metal3 metal5
    set yt [dict get $upper3 $net]
    vwire metal3 $xd [expr {$yt - 0.2}] [expr {$bar + 0.2}] 0.4
    via via2 $xd $yt
    reach $net $yt $xd
    label_on $net metal5 [expr {$edge - 0.5}] $bar
}

# Pins: supplies and out on the left edge, thresholds on the right, the
# control lines at the bottom
foreach net {vss vdd} {
    reach $net [dict get $upper1 $net] 0.2
    label_on $net metal2 0.3 [dict get $upper1 $net]
}
reach out [dict get $upper3 out] 0.2
label_on out metal2 0.3 [dict get $upper3 out]
foreach net {thr_com thr_lo thr_hi} {
    reach $net [dict get $upper3 $net] [expr {$edge - 0.2}]
    label_on $net metal2 [expr {$edge - 0.3}] [dict get $upper3 $net]
}
# far plates on their metal3 risers, clear of the vias
foreach net {far_out far_thr} sign {-1 1} {
    label_on $net metal3 [expr {$axis + $sign * 0.55}] [expr {[dict get $upper3 $net] + 1.0}]
}
foreach line {sample inject sel_lo sel_hi} {
    pin $line $line [dict get $lower1 $line] [get ${line}_N1 cx] 0.2
}
tracklines

gds write $out/st_sampler.gds
save $out/st_sampler
quit -noprompt
