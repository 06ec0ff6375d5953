# Layout of the bias block, drawn from the kit's device generators

set top tia_bias
source [file join [file dirname [info script]] draw.tcl]

set lifts {}
set left 9.0

# First row: the level diodes either side of the reference pair, then the
# diodes of the copies and the start-up
set row1 1.5
set diode {w 8 l 0.15 nf 16 viagb 100 viagt 100}
set pairunit {w 8 l 0.18 nf 2 viagb 100 viagt 100}

fet XNC1 nfet_01v8_lvt $left $row1 {*}$diode
set x [get XNC1 x2]
set pair {D XN2a XN2b XN2c XN2d XN1 XN2e XN2f XN2g XN2h D}
set units {}
foreach name $pair {
    if {$name eq "D"} {set name DN[llength $units]}
    fet $name nfet_01v8_lvt $x $row1 {*}$pairunit
    lappend units $name
    set x [get $name x2]
}
fet XNC2 nfet_01v8_lvt $x $row1 {*}$diode

set x [expr {[get XNC2 x2] + 3.5}]
fet XN3 nfet_01v8 $x $row1 w 2 l 0.5 nf 2 botc 0 viagb 100
set x [expr {[get XN3 x2] + 3.5}]
fet XNC nfet_01v8_lvt $x $row1 w 8 l 0.3 nf 2 viagt 100
set x [expr {[get XNC x2] + 5.0}]
fet XNK nfet_01v8_lvt $x $row1 w 2 l 0.5 nf 1 botc 0 viagb 100
set x [expr {[get XNK x2] + 5.0}]
fet XNS nfet_01v8 $x $row1 w 0.42 l 1 nf 1 botc 0 viagb 100

set row1top [get XNC1 y2]

# Channel between the rows
set y [channel [expr {$row1top + 1.5}] {vss1 ngate ctop nsrc pgate nmirror rep repsrc kick}]
set row2 [expr {$y + 2.0}]

# Tracks across the pair and its level diodes, relative to the row's centre
set cy [get XNC1 cy]
set ys [dict create ngate [expr {$cy + 3.0}] ndrain [expr {$cy + 1.5}] ctop $cy \
    nsrc [expr {$cy - 1.5}] vss [expr {$cy - 3.0}] pgate [expr {$cy - 1.5}]]
set nets {}
for {set i 0} {$i <= 16} {incr i} {lappend nets [expr {$i % 2 ? "ctop" : "ngate"}]}
tracks XNC1 $nets $ys 0.36
set nets {}
for {set i 0} {$i <= 16} {incr i} {lappend nets [expr {$i % 2 ? "pgate" : "ndrain"}]}
tracks XNC2 $nets $ys 0.36
foreach name $units {
    switch -glob $name {
        XN1 {set nets {vss ngate vss}}
        XN2* {set nets {nsrc ndrain nsrc}}
        default {set nets {vss - vss}}
    }
    tracks $name $nets $ys 0.36
}
# a dummy's middle stripe reaches the vss track from just above it
foreach name [list [lindex $units 0] [lindex $units end]] {
    set x [stripe $name 1]
    via via1 $x [expr {[dict get $ys vss] + 1.0}]
    vwire metal2 $x [dict get $ys vss] [expr {[dict get $ys vss] + 1.0}] 0.3
}
# tracks across the unit rings
set first [stripe [lindex $units 0] 0]
set last [stripe [lindex $units end] end]
set centre [stripe XN1 1]
hwire metal2 [expr {[stripe XNC1 0] - 0.18}] [expr {$centre + 0.18}] [dict get $ys ngate] 0.36
hwire metal2 [expr {[stripe XN2a 1] - 0.18}] [expr {[stripe XNC2 end] + 0.18}] [dict get $ys ndrain] 0.36
hwire metal2 [expr {[stripe XN2a 0] - 0.18}] [expr {[stripe XN2h end] + 0.18}] [dict get $ys nsrc] 0.36
set nsrcx [stripe XN2a 0]
set nsrcy [dict get $ys nsrc]
hwire metal2 [expr {$first - 0.18}] [expr {$last + 0.18}] [dict get $ys vss] 0.36

# level diodes: gate joins outside the row, XNC1's on its own drain track
set xj1 [gates XNC1 left]
hwire metal2 [expr {$xj1 - 0.18}] [stripe XNC1 1] [dict get $ys ctop] 0.3
set xj2 [gates XNC2 right]
seam XNC1 XNC2 y1 y2

# pair gates on bars above and below, dummies' gates on the ring
set inner [lrange $units 1 end-1]
foreach half {above below} {
    set pads [padrow [lindex $inner 0] $half]
    set x1 [expr {[lindex $pads 0 0] - 0.145}]
    set pads [padrow [lindex $inner end] $half]
    set x2 [expr {[lindex $pads end 0] + 0.145}]
    hwire metal1 $x1 $x2 [lindex $pads 0 1] 0.23
    foreach name [list [lindex $units 0] [lindex $units end]] {
        padtie $name $half {0}
    }
}
# XN1's drain joins both bars
vwire metal1 $centre [get XN1 sy1] [get XN1 sy2] 0.23
vwire metal1 $centre [lindex [padrow XN1 below] 0 1] [lindex [padrow XN1 above] 0 1] 0.23

# pair and level diodes to the channel
rise2 [stripe XNC1 4] [dict get $ys ngate] ngate 0.4
rise2 [stripe XNC1 7] [dict get $ys ctop] ctop 0.4
rise2 [stripe XN2b 0] [dict get $ys nsrc] nsrc 0.4
rise2 [stripe XN2g 2] [dict get $ys nsrc] nsrc 0.4
rise2 [stripe XNC2 3] [dict get $ys pgate] pgate 0.4
rise2 [stripe XNC2 13] [dict get $ys pgate] pgate 0.4
rise2 $xj2 [lindex [get XNC2 gate] 2] ctop 0.4
foreach name [list [lindex $units 0] [lindex $units end]] {
    rise2 [stripe $name 1] [dict get $ys vss] vss1 0.4
}
foreach x [list [stripe XNC1 0] [stripe XNC2 end] [get XN1 cx]] {
    rise1 $x [get XNC1 y2] vss1
}

# nbias diode: drain up to the gate bar, sources down to the ring
set bar [gatebar XN3 above 0 1]
vwire metal1 [stripe XN3 1] [get XN3 sy2] $bar 0.23
stripetie XN3 below {0 2}
rise1 [stripe XN3 1] $bar nmirror 0.4
set x [expr {[get XN3 x1] - 0.8}]
hwire metal1 $x [expr {[get XN3 x1] + 0.3}] [get XN3 y1] 0.23
rise1 $x [get XN3 y1] vss1 0.4

# cascode replica diode, its sources out to the right
foreach half {above below} end {sy2 sy1} {
    if {[padrow XNC $half] eq ""} continue
    set diodebar($half) [gatebar XNC $half 0 end]
    vwire metal1 [stripe XNC 1] [get XNC $end] $diodebar($half) 0.23
}
rise1 [stripe XNC 1] $diodebar(above) rep 0.4
set ysrc [expr {[get XNC cy] - 2.0}]
tracks XNC {repsrc - repsrc} [dict create repsrc $ysrc]
set x [expr {[get XNC x2] + 1.0}]
hwire metal2 [stripe XNC 2] $x $ysrc 0.3
rise2 $x $ysrc repsrc 0.4
rise1 [expr {[get XNC x1] + 0.4}] [get XNC y2] vss1 0.4

# start-up sink XNK: drain out to the left, source down to the ring
stripetie XNK below {1}
set ymid [expr {([get XNK sy1] + [get XNK sy2]) / 2.0}]
set x [expr {[get XNK x1] - 1.0}]
via via1 [stripe XNK 0] $ymid
hwire metal2 $x [stripe XNK 0] $ymid 0.3
rise2 $x $ymid kick 0.4
lassign [lindex [padrow XNK above] 0] px py
vwire metal1 $px $py [expr {$py + 0.4}] 0.36
rise1 $px [expr {$py + 0.4}] ngate 0.4
set x [expr {[get XNK x2] + 1.0}]
hwire metal1 [expr {[get XNK x2] - 0.3}] $x [get XNK y1] 0.23
rise1 $x [get XNK y1] vss1 0.4

# Start-up device XNS: source out to the left, drain out to the right. The
# drain's strap to pgate is its only tie to the loop.
set ymid [expr {([get XNS sy1] + [get XNS sy2]) / 2.0}]
set x [expr {[get XNS x1] - 1.0}]
via via1 [stripe XNS 0] $ymid
hwire metal2 $x [stripe XNS 0] $ymid 0.3
rise2 $x $ymid ngate 0.4
set xdrain [expr {[get XNS x2] + 1.0}]
via via1 [stripe XNS 1] $ymid
hwire metal2 [stripe XNS 1] $xdrain $ymid 0.3
rise2 $xdrain $ymid pgate 0.4
lassign [lindex [padrow XNS above] 0] px py
rise1 $px $py kick 0.4
set x [expr {[get XNS x1] - 2.2}]
hwire metal1 $x [expr {[get XNS x1] + 0.3}] [get XNS y1] 0.23
rise1 $x [get XNS y1] vss1 0.4

# Second row: the PMOS mirror units, XPK, the gm resistor with XRC beside
# it, and the three gate line filters

# Mirror units in one row of fingers with a dummy at each end. Drains in
# centroid order, the reference pair (ctop, pgate) about the centre.
set drains {ctop pgate nmirror rep pgate ctop}
set nets {vdd vdd}
foreach net $drains {lappend nets $net vdd}
lappend nets vdd
fet PM pfet_01v8_lvt $left $row2 w 2 l 0.5 nf 14 botc 0 viagb 100 viagt 100
set sc [expr {([get PM sy1] + [get PM sy2]) / 2.0}]
set ys [dict create pgate [expr {$sc + 0.75}] rep [expr {$sc + 0.25}] \
    nmirror [expr {$sc - 0.25}] ctop [expr {$sc - 0.75}]]
tracks PM [lmap net $nets {expr {$net eq "vdd" ? "-" : $net}}] $ys 0.2
set sources {}
set i 0
foreach net $nets {
    if {$net eq "vdd"} {lappend sources $i}
    incr i
}
stripetie PM below $sources
set bar [gatebar PM above 1 12]
padtie PM above {0 13}
set x [stripe PM 4]
via via1 $x $bar
vwire metal2 $x $bar [dict get $ys pgate] 0.3
foreach net {ctop pgate nmirror rep} index {2 4 6 8} {
    rise2 [stripe PM $index] [dict get $ys $net] $net 0.4
}
set row2top [get PM y2]

# start-up pull-up, gate on vss, source tied to its ring
set x [expr {[get PM x2] + 3.5}]
fet XPK pfet_01v8 $x $row2 w 0.42 l 19 nf 1 viagt 100
set ymid [expr {([get XPK sy1] + [get XPK sy2]) / 2.0}]
set xsource [expr {[get XPK x2] + 1.0}]
via via1 [stripe XPK 1] $ymid
hwire metal2 [stripe XPK 1] $xsource $ymid 0.3
set x [expr {[get XPK x1] - 1.0}]
via via1 [stripe XPK 0] $ymid
hwire metal2 $x [stripe XPK 0] $ymid 0.3
rise2 $x $ymid kick 0.4
set row2top [expr {max($row2top, [get XPK y2])}]
set pullup [lindex [padrow XPK below] 0]

# gm resistor: three units of RL between dummies, in RL's orientation
set x [expr {[get XPK x2] + 3.5}]
device XRS res_high_po_5p73 $x $row2 l 10.7 nx 5 viagb 100 viagt 100
lassign [heads XRS] low high
proc join_heads {a b} {
    lassign $a xa ya
    lassign $b xb
    hwire metal1 [expr {$xa - 0.5}] [expr {$xb + 0.5}] $ya 0.5
}
proc head_to_ring {name head {half 2.0}} {
    lassign $head hx hy
    set ring [get $name [expr {$hy > [get $name cy] ? "y2" : "y1"}]]
    rect metal1 [expr {$hx - $half}] $hy [expr {$hx + $half}] $ring
}
join_heads [lindex $high 1] [lindex $high 2]
join_heads [lindex $low 2] [lindex $low 3]
head_to_ring XRS [lindex $high 3]
foreach i {0 4} {
    head_to_ring XRS [lindex $low $i]
    head_to_ring XRS [lindex $high $i]
}
rise1 {*}[lindex $low 1] nsrc

# XRC, its ring tied from the top
device XRC res_high_po_0p35 [expr {[get XRS x2] + 2.0}] $row2 l 18 viagb 100 viagt 100
lassign [heads XRC] low high
head_to_ring XRC [lindex $high 0] 0.4
rise1 {*}[lindex $low 0] repsrc 0.4

# gate line filters, input at the lower end and output at the upper
set filterunits 5
set filterunit {l 20}
set x [expr {[get XRC x2] + 3.5}]
foreach prefix {RFP RFN RFC} input {pgate nmirror rep} output {pbias nbias ncas} {
    lassign [chain $prefix res_high_po_0p35 $filterunits $x $row2 {*}$filterunit] start end
    rise1 {*}$start $input 0.4
    lappend outputs [list $end $output]
    lappend rings [list [get ${prefix}2 cx] [get ${prefix}2 y1]]
    set last $prefix[expr {$filterunits - 1}]
    set row2top [expr {max($row2top, [get $last y2])}]
    set x [expr {[get $last x2] + 3.0}]
}

# Channel above the second row
set y [channel [expr {$row2top + 1.5}] {vdd2 vss2 pbias nbias ncas}]

rise1 [stripe PM 0] [get PM y1] vdd2
rise1 [stripe PM 10] [get PM y2] vdd2
rise1 [expr {[get XPK x1] + 1.5}] [get XPK y2] vdd2
rise2 $xsource $ymid vdd2
rise1 [get XRC cx] [get XRC y2] vss2 0.4
rise1 {*}$pullup vss2 0.4
rise1 [get XRS cx] [get XRS y2] vss2
foreach ring $rings {rise1 {*}$ring vss2 0.4}
foreach pair $outputs {
    lassign $pair end net
    rise1 {*}$end $net 0.4
}

# Filter capacitors: a row of four MIM units each, pbias's lowest. Top
# plates join on a metal4 comb below their row, bottom plates on metal3
# across the gaps.
set unit 27.5
set pitch 31.0
set arrayx $left
set arrayy [expr {$y + 3.0}]
set combs {}
foreach row {0 1 2} net {pbias nbias ncas} {
    set ycap [expr {$arrayy + $pitch * $row}]
    set ycomb [expr {$ycap - 2.0}]
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$arrayx + $pitch * $column}]
        device C${row}_$column cap_mim_m3_1 $x $ycap w $unit l $unit
        set xt [expr {$x + $unit / 2.0}]
        rect metal4 [expr {$xt - 0.5}] [expr {$ycomb - 0.3}] [expr {$xt + 0.5}] [expr {$ycap + 0.4}]
        if {$column < 3} {
            rect metal3 [expr {$x + 29.3}] $ycap [expr {$x + $pitch + 0.3}] [expr {$ycap + 27.9}]
        }
    }
    lappend combs [list $net $ycap $ycomb]
}
set arrayright [expr {$arrayx + $pitch * 3 + 29.36}]

# pbias's comb falls to its rail, the others reach theirs by lanes at the left
set xcomb1 [expr {$arrayx + $unit / 2.0}]
set xcomb2 [expr {$arrayx + $pitch * 3 + $unit / 2.0}]
foreach comb $combs x [list 0 [expr {$arrayx - 4.0}] [expr {$arrayx - 2.5}]] {
    lassign $comb net ycap ycomb
    if {$net eq "pbias"} {
        hwire metal4 [expr {$xcomb1 - 0.5}] [expr {$xcomb2 + 0.5}] $ycomb 0.6
        set x [expr {$arrayx + $pitch + $unit / 2.0}]
        via via3 $x $ycomb
        rise $x $ycomb pbias
    } else {
        hwire metal4 [expr {$x - 0.4}] [expr {$xcomb2 + 0.5}] $ycomb 0.6
        via via3 $x $ycomb
        rise $x $ycomb $net
    }
}

# bottom plates: pbias's to vdd below it, the others to vss by a lane at the right
set ycap [lindex $combs 0 1]
rise [expr {$arrayx + $pitch * 3 + 20.0}] [expr {$ycap + 0.8}] vdd2
set xlane [expr {$arrayright + 1.5}]
foreach comb [lrange $combs 1 end] {
    lassign $comb net ycap
    rect metal3 [expr {$arrayright - 0.08}] [expr {$ycap + 10.0}] [expr {$xlane + 0.3}] [expr {$ycap + 12.0}]
}
rise $xlane [expr {[lindex $combs end 1] + 12.0}] vss2

clashes

# supplies joined at the left edge; pins on the rails there
lane 2.0 {vss1 vss2} 3.0
foreach name {vss2 vdd2 pbias nbias ncas} {
    lappend reach($name) 0.5
    label_on [string trimright $name 2] metal4 0.6 $rail($name)
}
rails

# The degenerated side's source track is labelled, so that the analog top
# can name it for the start-up bench's ammeter under a layout fault.
label_on nsrc metal2 $nsrcx $nsrcy

gds write $out/tia_bias.gds
save $out/tia_bias
quit -noprompt
