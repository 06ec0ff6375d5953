# Layout of the TIA core, drawn from the kit's device generators

set top tia_core
source [file join [file dirname [info script]] draw.tcl]

# supply rail below the first row
set rail(vss0) 1.5
set bottom 4.0

# Feedback resistor at the input, in series units of res_high_po_2p85
set rfunits 4
set rfunit {l 21.37}
lassign [chain RF res_high_po_2p85 $rfunits 2.0 $bottom {*}$rfunit] rfin rfout
# the input runs up the left edge to the bank
set xin 0.8
set yin [lindex $rfin 1]
stack {*}$rfin metal1 metal3
hwire metal3 [expr {$xin - 0.3}] [lindex $rfin 0] $yin 0.6
drop1 [get RF1 cx] $bottom vss0

# Stage B: input and cascode side by side, the load, and the device that
# returns RL's current. Sizes as the generators take them, w per finger.
set input {w 10 l 0.18 nf 80}
set cascode {w 10 l 0.3 nf 80}
set load {l 10.7}
set return {w 10 l 1 nf 32}

device MIN nfet_01v8_lvt [expr {[get RF[expr {$rfunits - 1}] x2] + 3.0}] $bottom {*}$input viagb 100 viagt 100
set xgate [gates MIN left]
label_on gate metal2 $xgate [get MIN cy]
device MCAS nfet_01v8_lvt [expr {[get MIN x2] + 2.5}] $bottom {*}$cascode viagb 100 viagt 100
set xcas [gates MCAS left]
device RL res_high_po_5p73 [expr {[get MCAS x2] + 2.0}] $bottom {*}$load viagb 100
device MRET nfet_01v8 [expr {[get RL x2] + 3.0}] $bottom {*}$return viagb 100 viagt 100
set xret [gates MRET right]

set row1top [tcl::mathfunc::max [get RF0 y2] [get MIN y2] [get MCAS y2] [get RL y2] [get MRET y2]]

# Buffer sink at the end of the row. It is drawn once the channel's rails
# are known, and must not be taller than the row.
set sinkunit {w 2 l 0.5 nf 30}
set sinkrows 4
set sinkx [expr {[get MRET x2] + 3.0}]

# The lower rails of a channel serve the row below it and the upper rails the
# row above, so that risers from the two rows never overlap. Node b runs
# between supply rails.
set y [channel [expr {$row1top + 1.5}] {ncas nbias x1 copyf1 b1 vdd1 out1 x1t vdd1t b1t vss1t out1t}]
set row2 [expr {$y + 2.0}]

foreach name {MIN MRET} {
    set xs [spread $name 10 2.5]
    foreach x $xs {stack $x $bottom metal1 metal3}
    straps $name even vss0 x1 $xs 2.4
}
set xs [spread MCAS 10 2.5]
foreach x $xs {drop1 $x $bottom vss0}
straps MCAS odd x1 b1 $xs 2.4
drop $xcas [lindex [get MCAS gate] 2] ncas
drop $xret [lindex [get MRET gate] 2] copyf1
set xsink [column SINK nfet_01v8 $sinkx $bottom $sinkrows $sinkunit vss0 out1 left 4]
drop $xsink [lindex [get SINK[expr {$sinkrows - 1}] gate] 2] nbias
set right [expr {[get SINK0 x2] + 2.0}]
if {[get SINK[expr {$sinkrows - 1}] y2] > $row1top} {error "the buffer sink is taller than the first row"}

lassign [heads RL] low high
set x [get RL cx]
drop1 [expr {$x - 1.5}] [lindex $low 0 1] vdd1
drop1 [expr {$x + 1.5}] [lindex $high 0 1] b1
drop1 $x $bottom vss0
drop1 {*}$rfout out1

# Cf bank. Units on a 7 x 7 grid: the outer ring and the free inner sites
# are dummies, and the fixed units and every bit have their centroids on
# the centre site. The offsets of plates, stubs and vias below are those of
# the generator's 2 um unit.
set unit 2
set unitpitchx 5.2
set unitpitchy 3.7
set bankx 3.0
set banky $row2
set units {
    D b3 D b3 D
    b3 b2 F b2 b3
    F b1 b0 b1 F
    b3 b2 F b2 b3
    D b3 D b3 D
}
# bottom-plate tracks under each row, one height for each net
array set track {F 0.25 b3 0.725 b2 1.2 D 1.2 b1 1.675 b0 2.15}
array set collector {F 39.5 b0 40.5 b1 41.5 b2 42.5 b3 43.5 D 44.5}
foreach net [array names collector] {
    set span($net) {}
}
for {set row 0} {$row < 7} {incr row} {
    set used {}
    for {set column 0} {$column < 7} {incr column} {
        set x [expr {$bankx + $unitpitchx * $column}]
        set y [expr {$banky + $unitpitchy * $row}]
        set inner [expr {$row > 0 && $row < 6 && $column > 0 && $column < 6}]
        set net D
        if {$inner} {
            set net [lindex $units [expr {(5 - $row) * 5 + $column - 1}]]
        }
        device C${row}_$column cap_mim_m3_1 $x $y w $unit l $unit
        if {$net eq "D"} {
            # dummy: top plate shorted to the bottom plate's stub
            rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 3.84}] [expr {$y + 2.005}]
        } else {
            # via4 beside the plate, since metal4 painted on the plate
            # would cut its contact
            rect metal4 [expr {$x + 0.8}] [expr {$y + 2.0}] [expr {$x + 1.6}] [expr {$y + 3.0}]
            via via4 [expr {$x + 1.2}] [expr {$y + 3.0}]
            lappend plates($column) $y
        }
        # bottom plate down to its track; the outer ring joins on metal3
        if {$inner || (($row == 1 || $row == 5) && ($column == 0 || $column == 6))} {
            set ty [expr {$y + $track($net)}]
            via via2 [expr {$x + 2.85}] $ty
            if {![dict exists $used $net]} {dict set used $net [expr {$x + 2.85}]}
        }
        if {!$inner} {
            if {($row == 0 || $row == 6) && $column < 6} {
                rect metal3 [expr {$x + 3.86}] $y [expr {$x + $unitpitchx}] [expr {$y + 2.4}]
            }
            if {($column == 0 || $column == 6) && $row < 6} {
                rect metal3 $x [expr {$y + 2.4}] [expr {$x + 3.86}] [expr {$y + $unitpitchy}]
            }
        }
    }
    dict for {net x} $used {
        set ty [expr {$banky + $unitpitchy * $row + $track($net)}]
        hwire metal2 [expr {$x - 0.19}] [expr {$collector($net) + 0.19}] $ty 0.2
        via via2 $collector($net) $ty
        lappend span($net) $ty
    }
}
set banktop [expr {$banky + $unitpitchy * 7}]

# top plates to the input on metal5, over the bottom row of dummies
set inbar [expr {$banky + 1.2}]
foreach column [array names plates] {
    set x [expr {$bankx + $unitpitchx * $column + 1.2}]
    vwire metal5 $x [expr {$inbar - 0.8}] [expr {[tcl::mathfunc::max {*}$plates($column)] + 3.8}] 1.6
}
hwire metal5 [expr {$xin - 0.8}] [expr {$bankx + $unitpitchx * 5 + 2.0}] $inbar 1.6
vwire metal3 $xin [expr {$yin - 0.3}] $inbar 0.6
stack $xin $inbar metal3 metal5
label_on in metal3 $xin [expr {$yin + 2.0}]

# Switch slices, one per bit, stacked beside the bank. Each is one row of
# single-finger devices: drains and sources rise on metal1 to the tracks
# above, gates fall to the tracks below. The pfet switch is twice as wide
# as the nfet one.
set switches {0.5 1 2 4}
set ninverter {w 0.42 l 0.15}
set pinverter {w 0.84 l 0.15}
set slicex 47.5
set slicepitch 3.3
set nets1 {vss vdd cfb on a bottom}
set nets2 {cf cfb on}
set sliceright [expr {$slicex + 2.0 + 7 * $slicepitch}]
set xvss [expr {$sliceright + 0.5}]
set xvdd [expr {$sliceright + 1.7}]
set y $row2
foreach bit {0 1 2 3} wswitch $switches {
    set wp [expr {2 * $wswitch}]
    set parts [list \
        I${bit}N nfet_01v8 $ninverter vss cfb cf vss \
        I${bit}P pfet_01v8 $pinverter vdd cfb cf vdd \
        J${bit}N nfet_01v8 $ninverter vss on cfb vss \
        J${bit}P pfet_01v8 $pinverter vdd on cfb vdd \
        SG${bit} nfet_01v8 $ninverter vss bottom cfb vss \
        SN${bit} nfet_01v8_lvt [list w $wswitch l 0.15] a bottom on vss \
        SP${bit} pfet_01v8_lvt [list w $wp l 0.35] a bottom cfb vdd]
    set height [expr {max(2.2, $wp + 1.35)}]
    set ydev [expr {$y + 2.2}]
    set yt [expr {$ydev + $height + 0.8}]
    foreach net $nets1 {
        set above($net) $yt
        set yt [expr {$yt + ($net eq "a" ? 1.0 : 0.6)}]
        set trackx($net) {}
    }
    set yg [expr {$y + 0.4}]
    foreach net $nets2 {
        set below($net) $yg
        set yg [expr {$yg + 0.6}]
        set gatex($net) {}
    }
    set i 0
    foreach {name model size leftnet rightnet gate ring} $parts {
        set x [expr {$slicex + 2.0 + $slicepitch * $i}]
        device $name $model $x $ydev {*}$size nf 1 topc 0 viagl 100
        lassign [get $name stripes] sl sr
        foreach sx [list $sl $sr] net [list $leftnet $rightnet] {
            vwire metal1 $sx [get $name cy] $above($net) 0.23
            via via1 $sx $above($net)
            lappend trackx($net) $sx
        }
        set rx [get $name x1]
        vwire metal1 $rx [get $name cy] $above($ring) 0.23
        via via1 $rx $above($ring)
        lappend trackx($ring) $rx
        lassign [lindex [get $name pads] 0] px py
        vwire metal1 $px $below($gate) $py 0.23
        via via1 $px $below($gate)
        lappend gatex($gate) $px
        incr i
    }
    # cfb and on cross from the drains above to the gates below
    foreach net {cfb on} xl [list [expr {$slicex + 0.6}] [expr {$slicex + 1.2}]] {
        vwire metal1 $xl $below($net) $above($net) 0.23
        via via1 $xl $below($net)
        via via1 $xl $above($net)
        lappend trackx($net) $xl
        lappend gatex($net) $xl
    }
    # supplies to the verticals at the right, the select input out to the pin
    lappend trackx(vss) $xvss
    lappend trackx(vdd) $xvdd
    lappend gatex(cf) [expr {$sliceright + 3.0}]
    via via2 $xvss $above(vss)
    via via2 $xvdd $above(vdd)
    label_on cf$bit metal2 [expr {$sliceright + 2.9}] $below(cf)
    # the switched node and the bottom plates reach the bank's collectors on metal4
    foreach net {a bottom} key [list F b$bit] {
        set xl [expr {$slicex + 0.3}]
        lappend trackx($net) $xl
        stack $xl $above($net) metal2 metal4
        hwire metal4 [expr {$collector($key) - 0.21}] $xl $above($net) 0.42
        via via3 $collector($key) $above($net)
        lappend span($key) $above($net)
    }
    foreach net $nets1 {
        set xl [tcl::mathfunc::min {*}$trackx($net)]
        set xr [tcl::mathfunc::max {*}$trackx($net)]
        hwire metal2 [expr {$xl - 0.18}] [expr {$xr + 0.18}] $above($net) 0.3
    }
    foreach net $nets2 {
        set xl [tcl::mathfunc::min {*}$gatex($net)]
        set xr [tcl::mathfunc::max {*}$gatex($net)]
        hwire metal2 [expr {$xl - 0.18}] [expr {$xr + 0.18}] $below($net) 0.3
    }
    lappend slicevss $above(vss)
    lappend slicevdd $above(vdd)
    set y [expr {$above(bottom) + 1.0}]
}
set row2top [expr {max($y, $banktop)}]

# Bleed: units of the mirror in two columns, each unit in its own n-well ring
set bleedunit {w 2 l 0.5 nf 25}
set bleedrows 4
set bleedx [expr {$sliceright + 5.0}]
set xbleed(0) [column BLEED0 pfet_01v8_lvt $bleedx $row2 $bleedrows $bleedunit vdd1t x1t left 3]
set xbleed(1) [column BLEED1 pfet_01v8_lvt [get BLEED00 x2] $row2 $bleedrows $bleedunit vdd1t x1t right 3]
set bleedlast [expr {$bleedrows - 1}]
seam BLEED00 BLEED10 y1
for {set i 0} {$i < $bleedrows} {incr i} {seam BLEED0$i BLEED1$i y2}

# Followers in a deep n-well, bodies on out through the shared ring
set follower {w 20 l 0.5 nf 30}
set sfx [expr {[get BLEED10 x2] + 7.0}]
set sfy [expr {$row2 + 2.5}]
device SF1 nfet_01v8_lvt $sfx $sfy {*}$follower viagb 100 viagt 100
device SF2 nfet_01v8_lvt [get SF1 x2] $sfy {*}$follower viagb 100 viagt 100
seam SF1 SF2 y1 y2
deepwell [expr {$sfx - 2.0}] [expr {$sfy - 2.0}] [expr {[get SF2 x2] + 2.0}] [expr {[get SF1 y2] + 2.0}] vdd1t \
    [list [expr {$sfx + 1.0}] [expr {[get SF2 x2] - 1.0}]]
foreach name {SF1 SF2} side {left right} {
    set x [gates $name $side]
    drop $x [lindex [get $name gate] 1] b1t
    lassign [buses $name even] low high
    foreach x [spread $name 4 2.5] {
        stack $x $sfy metal1 metal3
        drop $x $low out1t
        drop [expr {$x + 2.75}] $high vdd1t
    }
}
set row2top [expr {max($row2top, [get SF1 y2] + 2.5)}]

set right [expr {max($right, [get SF2 x2] + 2.0)}]

# RL current return: units of RL in series in two rows over the bleed and
# the followers, the rows joined on metal3 at their far end
set rrunits 20
set half [expr {$rrunits / 2}]
set y [expr {[get SF1 y2] + 4.5}]
lassign [chain RRA res_high_po_5p73 $half $bleedx $y {*}$load] rrvdd end1
lassign [chain RRB res_high_po_5p73 $half $bleedx [get RRA0 y2] {*}$load] rrrep end2
stack {*}$end1 metal1 metal3
stack {*}$end2 metal1 metal3
vwire metal3 [lindex $end1 0] [expr {[lindex $end1 1] - 0.3}] [expr {[lindex $end2 1] + 0.3}] 0.6
set right [expr {max($right, [get RRA[expr {$half - 1}] x2])}]
set row2top [expr {max($row2top, [get RRB0 y2] + 1.0)}]

set y [channel [expr {$row2top + 2.0}] {vss2 vdd2 a2 pbias2 rep2 a2t vss2t b2t vdd2t pbias2t gatea bias rsource source}]
set row3 [expr {$y + 2.0}]

# collectors of the bank: the switched node rises to its rail
foreach net [array names collector] {
    set ys [lsort -real $span($net)]
    vwire metal3 $collector($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
}
riser $collector(F) [lindex [lsort -real $span(F)] 0] a2 0.4
riser $collector(F) $rail(a2) a2t 0.4
riser $collector(D) [lindex [lsort -real $span(D)] 0] vss2 0.4
riser $xvss [lindex $slicevss 0] vss2 0.4
riser $xvdd [lindex $slicevdd 0] vdd2 0.4
foreach y [lrange $slicevss 1 end] {via via2 $xvss $y}
foreach y [lrange $slicevdd 1 end] {via via2 $xvdd $y}
foreach column {0 1} {drop $xbleed($column) [lindex [get BLEED$column$bleedlast gate] 2] pbias2}
drop1 [expr {[lindex $rrvdd 0] - 1.5}] [lindex $rrvdd 1] vdd2
drop1 [expr {[lindex $rrrep 0] + 1.5}] [lindex $rrrep 1] rep2
set name RRA[expr {$half / 2}]
drop1 [expr {[get $name cx] + 1.5}] [get $name y1] vss2

# Stage A sizes; the resistors are drawn as series units
set coupling 30
set biasunits 20
set biasunit {l 25}
set repunits 4
set repunit {l 21.925}
set mirror {w 2 l 0.5 nf 1}
set replica {w 10 l 0.3 nf 1}
set stage {w 10 l 0.3 nf 18}
set ratio {l 3.74}
set pole 18

# coupling capacitor and gate bias resistor
set y [expr {$row3 + 1.5}]
mim CC 3.0 $y $coupling b2t gatea
lassign [chain RB res_high_po_0p35 $biasunits [expr {[get CC x2] + 3.0}] $y {*}$biasunit] end1 end2
drop1 {*}$end1 bias
drop1 {*}$end2 gatea
drop1 [get RB[expr {$biasunits / 2}] cx] $y vss2t

# replica's source resistor, and the replica's bias mirror
set last RB[expr {$biasunits - 1}]
lassign [chain RREP res_high_po_1p41 $repunits [expr {[get $last x2] + 2.5}] $y {*}$repunit] end1 end2
drop1 {*}$end1 vss2t
stack [lindex $end1 0] $y metal1 metal3
drop1 {*}$end2 rsource

set last RREP[expr {$repunits - 1}]
device MREF1 pfet_01v8_lvt [expr {[get $last x2] + 4.0}] $y {*}$mirror viagb 100 viagt 100
device MREF2 pfet_01v8_lvt [get MREF1 x2] $y {*}$mirror viagb 100 viagt 100
seam MREF1 MREF2 y1 y2
foreach name {MREF1 MREF2} side {left right} {
    set x [gates $name $side]
    drop $x [lindex [get $name gate] 1] pbias2t
    set x [expr {[get $name cx] - 0.45}]
    stack $x $y metal1 metal3
    straps $name even vdd2t bias $x 0.9 0.4
}

# replica in its own deep n-well, body on its source as the stage's is, so
# that it copies the stage's Vgs. Its ring is brought out on the right.
set x [expr {[get MREF2 x2] + 8.0}]
device MREP nfet_01v8_lvt $x [expr {$y + 1.5}] {*}$replica viagr 100
deepwell [expr {$x - 3.0}] [expr {$y - 1.0}] [expr {[get MREP x2] + 3.0}] [expr {[get MREP y2] + 2.0}] vdd2t \
    [list [expr {$x - 2.2}]]
set xg [gates MREP left]
drop $xg [lindex [get MREP gate] 1] bias
straps MREP even rsource bias [expr {[get MREP cx] - 0.45}] 0.9 0.4
ringright MREP rsource

# stage device in its own deep n-well, body on its source
set x [expr {[get MREP x2] + 13.0}]
device MA nfet_01v8_lvt $x [expr {$y + 1.5}] {*}$stage viagb 100 viagt 100
deepwell [expr {$x - 2.0}] [expr {$y - 0.5}] [expr {[get MA x2] + 2.0}] [expr {[get MA y2] + 2.0}] vdd2t \
    [list [expr {[get MA x2] + 1.0}]]
set xg [gates MA left]
drop $xg [lindex [get MA gate] 1] gatea
set xs [spread MA 3 1.5]
foreach x $xs {stack $x [get MA y1] metal1 metal3}
straps MA even source a2t $xs 2.0

# RS and RL as two equal units side by side
device RSL res_high_po_1p41 [expr {[get MA x2] + 4.5}] $y {*}$ratio nx 2 viagb 100
lassign [heads RSL] low high
lassign [lindex $low 0] x0 y0
drop1 $x0 $y0 vss2t
stack $x0 $y metal1 metal3
drop1 {*}[lindex $low 1] a2t
foreach head $high xj [list [expr {[get RSL x1] - 0.8}] [expr {[get RSL x2] + 0.8}]] net {source vdd2t} {
    lassign $head hx hy
    stack $hx $hy metal1 metal3
    hwire metal3 $xj $hx $hy 0.6
    riser $xj $hy $net
}

mim CA [expr {[get RSL x2] + 4.0}] $y $pole a2t vss2t
set right [expr {max($right, [get CA x2] + 2.0)}]
set row3top [expr {[get CC y2] + 1.0}]

set y [channel [expr {$row3top + 2.0}] {vss3 vdd3 b3 pbias3 sense level levelf rep copy copyf3}]
set row4 [expr {$y + 2.0}]

# Level shift from b and the copy mirror of the RL current return, single
# devices in a row. A ring on a net other than the source bus is brought
# out on the right.
set x 3.0
set y $row4
foreach {name model size gate lower upper body} {
    MSP pfet_01v8_lvt {w 2 l 0.5 nf 1} pbias3 vdd3 sense vdd3
    MSD nfet_01v8 {w 2 l 1 nf 1} sense vss3 sense vss3
    MSS nfet_01v8 {w 2 l 1 nf 1} sense vss3 level vss3
    MLS pfet_01v8_lvt {w 8 l 1 nf 1} level level b3 vdd3
    MCP pfet_01v8_lvt {w 10 l 1 nf 4} levelf copy rep vdd3
    MCD nfet_01v8 {w 8 l 1 nf 2} copy vss3 copy vss3
} {
    set rings [expr {$body eq $lower ? {viagb 100 viagt 100} : {viagr 100}}]
    device $name $model $x $y {*}$size {*}$rings
    set xnext [expr {[get $name x2] + 4.0}]
    set xg [gates $name left]
    drop $xg [lindex [get $name gate] 1] $gate
    set x [expr {[get $name cx] - 0.45}]
    if {$body eq $lower} {
        stack $x $y metal1 metal3
    } else {
        ringright $name $body
    }
    straps $name even $lower $upper $x 0.9 0.4
    set x $xnext
}

# gate line filters of the level shift and the copy
set filterunits 20
set filterunit {l 25}
set levelfilter 30
set copyfilter 40
set y [expr {$row4 + 1.5}]
set half [expr {$filterunits / 2}]
set last [expr {$filterunits - 1}]
lassign [chain RLV res_high_po_0p35 $filterunits $x $y {*}$filterunit] end1 end2
drop1 {*}$end1 level
drop1 {*}$end2 levelf
drop1 [get RLV$half cx] $y vss3
mim CLV [expr {[get RLV$last x2] + 3.0}] $y $levelfilter levelf vss3
lassign [chain RCF res_high_po_0p35 $filterunits [expr {[get CLV x2] + 3.0}] $y {*}$filterunit] end1 end2
drop1 {*}$end1 copy
drop1 {*}$end2 copyf3
drop1 [get RCF$half cx] $y vss3
mim CCF [expr {[get RCF$last x2] + 3.0}] $y $copyfilter copyf3 vss3
set right [expr {max($right, [get CCF x2] + 2.0)}]

# Lanes at the right join each net's rails across the channels
set lanes {
    vss {vss0 vss1t vss2 vss2t vss3} vdd {vdd1 vdd1t vdd2 vdd2t vdd3}
    x {x1 x1t} out {out1 out1t} b {b1 b1t b2t b3} pbias {pbias2 pbias2t pbias3}
    rep {rep2 rep} copyf {copyf1 copyf3}
}
set x [expr {$right + 2.0}]
foreach {net rails} $lanes {
    set width [expr {$net in {vss vdd} ? 3.0 : 0.6}]
    set x [expr {$x + $width / 2.0}]
    set lane($net) $x
    set ys {}
    foreach name $rails {lappend ys $rail($name)}
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}] $width
    foreach name $rails {
        if {$width > 1.0} {
            # an array of via3 cuts for the supply currents
            set y $rail($name)
            rect metal3 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
            rect metal4 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
            rect via3 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
        } else {
            via via3 $x $rail($name)
        }
        lappend reach($name) $x
    }
    set x [expr {$x + $width / 2.0 + 1.0}]
}

# Pins on the rails at the right edge
set xpin [expr {$x + 2.0}]
foreach {name pin} {vss0 vss out1 out ncas ncas nbias nbias pbias2 pbias vdd1 vdd} {
    lappend reach($name) [expr {$xpin + 0.5}]
    label_on $pin metal4 $xpin $rail($name)
}

# inner nets that the benches probe, labelled on their rails
label_on a metal4 $collector(F) $rail(a2)
label_on b metal4 $lane(b) $rail(b1)
label_on x metal4 $lane(x) $rail(x1)

lappend reach(vss0) 0.0
lappend reach(vdd1) 0.0
foreach name [array names reach] {
    set width [expr {[regexp {^(vss|vdd)} $name] ? 3.0 : 0.8}]
    hwire metal4 [expr {[tcl::mathfunc::min {*}$reach($name)] - 0.5}] \
        [expr {[tcl::mathfunc::max {*}$reach($name)] + 0.5}] $rail($name) $width
}

gds write $out/tia_core.gds
save $out/tia_core
quit -noprompt
