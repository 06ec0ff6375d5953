# Layout of the ambient-light block, drawn from the kit's device generators

set top tia_dcc
source [file join [file dirname [info script]] draw.tcl]

# Sizes as the schematic gives them (total width, length, fingers)
set hold {w 1280 l 20 nf 64}
set holdrows 8
set source {w 120 l 1 nf 12}
set pair {w 20 l 10 nf 2}
set pmirror {w 80 l 20 nf 4}
set nmirror {w 8 l 20}
set gatecap {w 15 l 15}
set sense {l 20}
set degeneration {l 26}
set tail {w 4 l 1.5}
set tailswitch {w 2 l 0.15}
set switch {w 1 l 0.15}
set keepswitch {w 1 l 0.15}
set holdswitch {w 0.42 l 0.5}
set pullup {w 1 l 0.15}
set detector {w 2 l 0.5}
set detectorload {w 0.42 l 19}
set nmin {w 0.42 l 0.15}
set pmin {w 0.84 l 0.15}
set nand {w 0.84 l 0.15}

# per-finger sizes for the generators, and single-finger units
proc fingers {size} {
    dict with size {return [list w [expr {$w / double($nf)}] l $l nf $nf]}
}
proc unit {size} {
    dict with size {return [list w [expr {$w / double($nf)}] l $l nf 1]}
}
proc single {size} {return [list {*}$size nf 1]}

# Parts of a row placed from x, 1.5 um apart and 2 um between pfets, with
# room kept for the drawn parts ({gap name width} entries, whose x goes to
# at). Returns the parts with their centres.
proc row {x parts} {
    set placed {}
    set last ""
    foreach part $parts {
        if {[lindex $part 0] eq "gap"} {
            if {$last ne ""} {set x [expr {$x + 1.5}]}
            set ::at([lindex $part 1]) $x
            set x [expr {$x + [lindex $part 2]}]
            set last gap
            continue
        }
        lassign $part name model size
        lassign [footprint $model {*}$size topc 0 viag[lindex $part 6] 100] w
        if {$last ne ""} {
            set x [expr {$x + ([string match pfet* $model] && [string match pfet* $last] ? 2.0 : 1.5)}]
        }
        lappend placed [linsert $part 3 [expr {$x + $w / 2.0}]]
        set x [expr {$x + $w}]
        set last $model
    }
    return $placed
}

# right end of a placed row
proc rowend {parts} {
    set end 0
    foreach part $parts {
        lassign [footprint [lindex $part 1] {*}[lindex $part 2] topc 0 viag[lindex $part 7] 100] w
        set end [expr {max($end, [lindex $part 3] + $w / 2.0)}]
    }
    return $end
}

proc centre {parts name} {
    foreach part $parts {
        if {[lindex $part 0] eq $name} {return [lindex $part 3]}
    }
    error "no part $name"
}

# Track heights of a channel from y upwards, 0.6 apart. A net spans the
# parts that reach it (stripes and ring for the channel above a row, gates
# for the one below) and its other ends: the extra {net x} given and the
# jumpers of its net. The supplies come first, then the nets of below in
# order, one height each, then the other nets, which share a height where
# their spans leave 1 um between them, and last the nets of above. A
# "shield" in below or above is a vss track across the span of its group.
# Returns the heights and the y above the last.
proc heights {y parts half extra {below {}} {above {}}} {
    foreach part $parts {
        lassign $part name model size cx stripes gate ring side
        lassign [footprint $model {*}$size topc 0 viag$side 100] w
        set nets [expr {$half eq "upper" ? [list {*}$stripes $ring] : [list $gate]}]
        foreach net $nets {
            lappend xs($net) [expr {$cx - $w / 2.0}] [expr {$cx + $w / 2.0}]
        }
    }
    foreach {net x} $extra {lappend xs($net) $x}
    foreach {net x} $::jumps {
        if {[info exists xs($net)]} {lappend xs($net) $x}
    }
    set found {}
    foreach net {vss vdd} {
        if {[info exists xs($net)]} {
            dict set found $net $y
            set y [expr {$y + 0.6}]
            unset xs($net)
        }
    }

    # fixed groups: their nets in order, and the group's span
    foreach group {below above} {
        set $group [lmap net [set $group] {
            if {$net ne "shield" && ![info exists xs($net)]} continue
            set net
        }]
        set ends {}
        foreach net [set $group] {
            if {$net eq "shield"} continue
            lappend ends {*}$xs($net)
            unset xs($net)
        }
        if {$ends ne ""} {
            set extent($group) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
        }
    }

    # below's heights, kept clear over its span
    set levels {}
    foreach net $below {
        set level [llength $levels]
        lassign $extent(below) x1 x2
        if {$net eq "shield"} {
            foreach x [list $x1 $x2] {reach shield [expr {$y + 0.6 * $level}] $x}
        } else {
            dict set found $net [expr {$y + 0.6 * $level}]
        }
        lappend levels [list [list [expr {$x1 - 1.0}] $x2]]
    }

    set spans {}
    foreach net [array names xs] {
        lappend spans [list $net [tcl::mathfunc::min {*}$xs($net)] [tcl::mathfunc::max {*}$xs($net)]]
    }
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net x1 x2
        set level 0
        foreach taken $levels {
            set clear 1
            foreach interval $taken {
                lassign $interval a b
                if {$x1 <= $b + 1.0 && $a <= $x2 + 1.0} {set clear 0}
            }
            if {$clear} break
            incr level
        }
        if {$level == [llength $levels]} {
            lappend levels [list [list $x1 $x2]]
        } else {
            lset levels $level [linsert [lindex $levels $level] end [list $x1 $x2]]
        }
        dict set found $net [expr {$y + 0.6 * $level}]
    }

    foreach net $above {
        set level [llength $levels]
        if {$net eq "shield"} {
            foreach x $extent(above) {reach shield [expr {$y + 0.6 * $level}] $x}
        } else {
            dict set found $net [expr {$y + 0.6 * $level}]
        }
        lappend levels {}
    }
    return [list $found [expr {$y + 0.6 * [llength $levels] - 0.3}]]
}

# Nets that share a track height must not meet along it
proc overlaps {} {
    foreach key [array names ::trk] {
        lassign $key net y
        lappend spans($y) [list $net [tcl::mathfunc::min {*}$::trk($key)] [tcl::mathfunc::max {*}$::trk($key)]]
    }
    foreach y [array names spans] {
        set list $spans($y)
        for {set i 0} {$i < [llength $list]} {incr i} {
            lassign [lindex $list $i] net a1 a2
            for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
                lassign [lindex $list $j] other b1 b2
                if {$a1 < $b2 + 0.6 && $b1 < $a2 + 0.6} {
                    error "tracks of $net and $other meet at y = $y"
                }
            }
        }
    }
}

# metal1 from a point to a track, with its via
proc tie {net x y ty {width 0.23}} {
    vwire metal1 $x $y $ty $width
    via via1 $x $ty
    reach $net $ty $x
}


# The rows are placed along x first, so that the jumpers between them and
# the track heights are known before anything is drawn.
set left 2.0

# Logic row: hold switch and pull-ups, tail, the switches of keep, ri3 and
# ro1 under their jumpers, bias detector, run and enable gates, pin buffers
set partsL [row $left [list \
    [list XTN nfet_01v8 [single $holdswitch] {integ hold} run vss l] \
    [list XTP pfet_01v8 [single $holdswitch] {integ hold} runb vdd l] \
    [list XPUH pfet_01v8 [single $pullup] {hold vdd} enable vdd l] \
    [list XPUG pfet_01v8 [single $pullup] {gate vdd} enable vdd l] \
    [list XMT pfet_01v8_lvt [single $tail] {tail vdd} pbias vdd l] \
    [list XMTS pfet_01v8 [single $tailswitch] {common tail} runb vdd l] \
    [list XKS nfet_01v8 [single $keepswitch] {keep vss} enable vss l] \
    [list XSWI nfet_01v8 [single $switch] {ri3 sensein} run vss l] \
    [list XSWO nfet_01v8 [single $switch] {ro1 senseout} run vss l] \
    [list XBDN nfet_01v8 [single $detector] {biasdown vss} nbias vss l] \
    [list XBDP pfet_01v8 [single $detectorload] {biasdown vdd} vss vdd l] \
    [list XBIN nfet_01v8 [single $nmin] {biasup vss} biasdown vss l] \
    [list XBIP pfet_01v8 [single $pmin] {biasup vdd} biasdown vdd l] \
    [list XRUIN nfet_01v8 [single $nmin] {run vss} runb vss l] \
    [list XRUIP pfet_01v8 [single $pmin] {run vdd} runb vdd l] \
    [list XRUN1 nfet_01v8 [single $nand] {runb runn} enable vss l] \
    [list XRUN2 nfet_01v8 [single $nand] {runn vss} teb vss l] \
    [list XRUP1 pfet_01v8 [single $nand] {runb vdd} enable vdd l] \
    [list XRUP2 pfet_01v8 [single $nand] {runb vdd} teb vdd l] \
    [list XENIN nfet_01v8 [single $nmin] {enable vss} enableb vss l] \
    [list XENIP pfet_01v8 [single $pmin] {enable vdd} enableb vdd l] \
    [list XENN1 nfet_01v8 [single $nand] {enableb enn} dcbuf vss l] \
    [list XENN2 nfet_01v8 [single $nand] {enn vss} biasup vss l] \
    [list XENP1 pfet_01v8 [single $nand] {enableb vdd} dcbuf vdd l] \
    [list XENP2 pfet_01v8 [single $nand] {enableb vdd} biasup vdd l] \
    [list XDIN1 nfet_01v8 [single $nmin] {dcb vss} dc_en vss l] \
    [list XDIP1 pfet_01v8 [single $pmin] {dcb vdd} dc_en vdd l] \
    [list XDIN2 nfet_01v8 [single $nmin] {dcbuf vss} dcb vss l] \
    [list XDIP2 pfet_01v8 [single $pmin] {dcbuf vdd} dcb vdd l] \
    [list XTIN1 nfet_01v8 [single $nmin] {teb vss} test_en vss l] \
    [list XTIP1 pfet_01v8 [single $pmin] {teb vdd} test_en vdd l]]]

# Mirror row, each pair's two series halves about one centre
set nunit [single $nmirror]
set partsM [row $left [list \
    [list XN1a nfet_01v8 $nunit {din n1} din vss l] \
    [list XN4a nfet_01v8 $nunit {integ n4} din vss l] \
    [list XN4b nfet_01v8 $nunit {n4 vss} din vss l] \
    [list XN1b nfet_01v8 $nunit {n1 vss} din vss l] \
    [list XN2a nfet_01v8 $nunit {dout n2} dout vss l] \
    [list XN3a nfet_01v8 $nunit {pmir n3} dout vss l] \
    [list XN3b nfet_01v8 $nunit {n3 vss} dout vss l] \
    [list XN2b nfet_01v8 $nunit {n2 vss} dout vss l]]]

# PMOS mirror row, single-finger units interdigitated about one centre
set partsP {}
foreach name {XP3a XP4a XP4b XP3b XP3c XP4c XP4d XP3d} {
    set nets [expr {[string match XP3* $name] ? {pmir vdd} : {integ vdd}}]
    lappend partsP [list $name pfet_01v8 [unit $pmirror] $nets pmir vdd l]
}
set partsP [row $left $partsP]

# Units of the resistor row from the left. The keeper's first unit sits
# beside RIa, so that the two share in's head. A dummy on vss parts RIc from
# RO, because the TIA's gain multiplies any coupling from in's side to out's
# about fifteenfold.
set resunits {dummy XRKh XRKg XRKf XRKe XRKd XRKc XRKb XRKa XRIa XRIb XRIc parting XRO dummy}
proc unitof {name} {return [lsearch $::resunits $name]}

# Sensing row: the degeneration resistor and the source next to the in
# pin, the keeper and sense resistors, and the pair between its gate
# capacitors. The pair is single-finger units about one centre, between
# dummies.
set degenerationsize [list {*}$degeneration viagl 100 viagr 100]
set sensesize [list {*}$sense nx [llength $resunits] viagl 100 viagr 100]
lassign [footprint res_high_po_2p85 {*}$degenerationsize] width
set partsT [list [list gap XRS $width]]
set nets [lrepeat [expr {[dict get $source nf] / 2}] srcdeg in]
lappend partsT [list XMS pfet_01v8_lvt [fingers $source] [list {*}$nets srcdeg] gate srcdeg l]
lassign [footprint res_high_po_0p35 {*}$sensesize] width
lappend partsT [list gap RES $width]
lappend partsT [list XCSI nfet_01v8 [single $gatecap] {vss vss} sensein vss l]
foreach name {DM0 XM1a XM2a XM2b XM1b DM1} {
    switch -glob $name {
        DM* {set nets {common common}; set gate common}
        XM1a {set nets {din common}; set gate sensein}
        XM1b {set nets {common din}; set gate sensein}
        XM2a {set nets {common dout}; set gate senseout}
        XM2b {set nets {dout common}; set gate senseout}
    }
    lappend partsT [list $name pfet_01v8_lvt [unit $pair] $nets $gate common l]
}
lappend partsT [list XCSO nfet_01v8 [single $gatecap] {vss vss} senseout vss l]
set partsT [row $left $partsT]

# the resistor heads, relative to the device, from a trial placement
device XRS res_high_po_2p85 0 0 {*}$degenerationsize
lassign [heads XRS] rslow rshigh
device RES res_high_po_0p35 0 0 {*}$sensesize
lassign [heads RES] senselow sensehigh
set headx {}
foreach head $senselow {lappend headx [expr {$at(RES) + [lindex $head 0]}]}
set rsx [expr {$at(XRS) + [lindex $rslow 0 0]}]
foreach name {XRS RES} {
    select cell $name
    delete
}
select clear

set capunit [list w [expr {[dict get $hold w] / double([dict get $hold nf])}] \
    l [dict get $hold l] nf [expr {[dict get $hold nf] / $holdrows}]]
set capsize [list {*}$capunit botc 0 viagb 100]
lassign [footprint pfet_01v8_lvt {*}$capsize] capwidth
set capright [expr {$left + $capwidth}]
set xhold [expr {$left - 0.7}]
set right [tcl::mathfunc::max $capright [rowend $partsL] [rowend $partsM] \
    [rowend $partsP] [rowend $partsT]]
set edge [expr {$right + 3.5}]
set xpins [list dc_en [expr {$capright + 2.4}] test_en [expr {$capright + 3.2}]]

# Other ends of each channel's tracks: the capacitor's ring, resistor
# heads and pins
set extra [dict create \
    lowerL [list vdd [expr {$capright - 0.1}] pbias $edge nbias $edge {*}$xpins] \
    upperL [list vss $edge vdd $edge hold 0.2] \
    lowerM {} upperM {} lowerP {} upperP {} \
    lowerT [list vdd $rsx ri3 [lindex $headx [unitof XRIc]] ro1 [lindex $headx [unitof XRO]] gate 0.2] \
    upperT [list vss $at(XRS) srcdeg $rsx in 0.2 in [lindex $headx [unitof XRIa]] \
        keep [lindex $headx [unitof XRKh]] out [lindex $headx [unitof XRO]] out $edge]]

# Jumpers between the channels, each at the x asked for or moved right
# until it clears every jumper whose channels it shares. The shield is vss
# on metal3 between ri3's jumper and ro1's. integ floats while the block is
# off, so its jumper stays left of the resistor row, away from ro1's.
set wanted [list \
    hold $xhold \
    vdd [expr {$right + 0.8}] \
    vss [expr {$right + 1.6}] \
    gate [expr {[centre $partsT XMS] + 7.0}] \
    ri3 [expr {[lindex $headx [unitof XRIc]] + 0.3}] \
    shield [expr {[lindex $headx [unitof parting]] + 0.45}] \
    ro1 [expr {[lindex $headx [unitof XRO]] + 0.6}] \
    keep [expr {[lindex $headx [unitof XRKh]] + 0.3}] \
    integ [expr {$at(RES) - 1.5}] \
    pmir [expr {[centre $partsP XP3b] + 1.0}] \
    sensein [expr {[centre $partsT XCSI] - 2.0}] \
    senseout [expr {[centre $partsT XCSO] - 2.0}] \
    din [expr {[centre $partsT XM1a] + 1.5}] \
    dout [expr {[centre $partsT XM2b] + 1.5}] \
    common [expr {[centre $partsT DM0] + 1.0}] \
    run [expr {[centre $partsL XRUIN] + 0.6}] \
    runb [expr {[centre $partsL XRUP2] + 0.8}] \
    enable [expr {[centre $partsL XENIN] + 0.6}] \
    enableb [expr {[centre $partsL XENP1] + 0.8}] \
    biasdown [expr {[centre $partsL XBIN] + 0.6}] \
    biasup [expr {[centre $partsL XENN2] + 0.6}] \
    dcb [expr {[centre $partsL XDIN2] + 0.6}] \
    dcbuf [expr {[centre $partsL XENP2] + 0.8}] \
    teb [expr {[centre $partsL XRUN2] + 0.6}]]
set channels {lowerL upperL lowerM upperM lowerP upperP lowerT upperT}
set index 0
foreach channel $channels parts [list $partsL $partsL $partsM $partsM $partsP $partsP $partsT $partsT] {
    set nets [dict keys [dict get $extra $channel]]
    foreach part $parts {
        lassign $part name model size cx stripes gate ring
        if {[string match upper* $channel]} {lappend nets {*}$stripes $ring} else {lappend nets $gate}
    }
    foreach net $nets {lappend reached($net) $index}
    incr index
}
lappend reached(hold) -1
set reached(shield) [lsearch -all -regexp $channels {upperL|lowerT|upperT}]
set jumps {}
foreach {net x} $wanted {
    set low [tcl::mathfunc::min {*}$reached($net)]
    set high [tcl::mathfunc::max {*}$reached($net)]
    set moved 1
    while {$moved} {
        set moved 0
        foreach {other span} [array get taken] {
            lassign $span ox olow ohigh
            if {abs($x - $ox) < 0.79 && $low <= $ohigh && $olow <= $high} {
                set x [expr {$ox + 0.8}]
                set moved 1
            }
        }
    }
    set taken($net) [list $x $low $high]
    lappend jumps $net $x
}


# Hold capacitor: units stacked on shared rings, stripes tied to the ring
# below, gates joined above and brought out at the left
set y 0.5
for {set i 0} {$i < $holdrows} {incr i} {
    fet CH$i pfet_01v8_lvt $left $y {*}$capsize
    stripetie CH$i below [lsearch -all [get CH$i stripes] *]
    gates CH$i left
    reach hold [lindex [get CH$i gate] 1] $xhold
    set y [get CH$i y2]
}
set captop $y

# Logic row and its channels
lassign [heights [expr {$captop + 1.0}] $partsL lower [dict get $extra lowerL]] lowerL y
set rowL [expr {$y + 0.8}]
# Out's tracks lie under a shield and in's above it, in the order that
# keeps each side's jumpers and stripes off the other side's tracks.
lassign [heights [expr {[height $rowL $partsL] + 0.8}] $partsL upper [dict get $extra upperL] \
    {ro1 senseout shield ri3 sensein keep}] upperL y
slice $rowL $partsL $upperL $lowerL

# Mirror row and its channels
lassign [heights [expr {$y + 0.6}] $partsM lower [dict get $extra lowerM]] lowerM y
set rowM [expr {$y + 0.8}]
lassign [heights [expr {[height $rowM $partsM] + 0.8}] $partsM upper [dict get $extra upperM]] upperM y
slice $rowM $partsM $upperM $lowerM

# PMOS mirror row and its channels
lassign [heights [expr {$y + 0.6}] $partsP lower [dict get $extra lowerP]] lowerP y
set rowP [expr {$y + 0.8}]
lassign [heights [expr {[height $rowP $partsP] + 0.8}] $partsP upper [dict get $extra upperP]] upperP y
slice $rowP $partsP $upperP $lowerP

# Sensing row and its channels. The pair's own interleaving leaves one
# crossing of sensein and senseout. out runs on top of its channel, so that
# the pair's stripes, which float while the block is off, do not cross it.
lassign [heights [expr {$y + 0.6}] $partsT lower [dict get $extra lowerT] \
    {ro1 sensein shield senseout}] lowerT y
set rowT [expr {$y + 0.8}]
device XRS res_high_po_2p85 $at(XRS) $rowT {*}$degenerationsize
device RES res_high_po_0p35 $at(RES) $rowT {*}$sensesize
set rowTtop [tcl::mathfunc::max [height $rowT $partsT] [get XRS y2] [get RES y2]]
lassign [heights [expr {$rowTtop + 0.8}] $partsT upper [dict get $extra upperT] {} {shield out}] upperT y

# The source sits at the top of the row, because its in and srcdeg stripes
# rise side by side to their tracks and each micron of that adds to in.
set sourcepart [lsearch -inline -all -index 0 $partsT XMS]
slice $rowT [lsearch -inline -all -not -index 0 $partsT XMS] $upperT $lowerT
slice [expr {$rowTtop - [height 0 $sourcepart]}] $sourcepart $upperT $lowerT

# Degeneration: vdd at its foot, srcdeg at its head, the ring's sides to vss
lassign [heads XRS] low high
tie vdd {*}[lindex $low 0] [dict get $lowerT vdd] 0.5
tie srcdeg {*}[lindex $high 0] [dict get $upperT srcdeg] 0.5
foreach name {XRS RES} {
    foreach side {x1 x2} {tie vss [get $name $side] [get $name cy] [dict get $upperT vss]}
}

# Resistor row: a dummy, the keeper from keep up to in (XRKh to XRKa),
# RIa to RIc in series from in to ri3, a dummy, RO from out to ro1, and a
# dummy.
# Neighbours are joined at the ends that alternate along each chain.
lassign [heads RES] low high
set lowy [lindex $low 0 1]
set highy [lindex $high 0 1]
foreach {first second end} {XRKh XRKg low XRKg XRKf high XRKf XRKe low XRKe XRKd high
    XRKd XRKc low XRKc XRKb high XRKb XRKa low XRKa XRIa high XRIa XRIb low XRIb XRIc high} {
    set list [set $end]
    hwire metal1 [expr {[lindex $list [unitof $first] 0] - 0.125}] \
        [expr {[lindex $list [unitof $second] 0] + 0.125}] [set ${end}y] 0.4
}
foreach {net list name tracks} [list in $high XRIa $upperT out $high XRO $upperT \
    keep $high XRKh $upperT ri3 $low XRIc $lowerT ro1 $low XRO $lowerT] {
    lassign [lindex $list [unitof $name]] x hy
    tie $net $x $hy [dict get $tracks $net]
}
# dummies: both heads on the ring's side
foreach index [list 0 [expr {[llength $resunits] - 1}]] side {x1 x2} {
    set x [lindex $low $index 0]
    vwire metal1 $x $lowy $highy 0.23
    foreach hy [list $lowy $highy] {hwire metal1 $x [get RES $side] $hy 0.23}
}
# the parting dummy's heads to vss
set x [lindex $low [unitof parting] 0]
vwire metal1 $x $lowy $highy 0.23
tie vss $x $highy [dict get $upperT vss]

# the capacitor's ring to vdd from its right side
tie vdd [expr {$capright - 0.1}] [get CH0 y1] [dict get $lowerL vdd]

foreach {net x} $jumps {jump $net $x}

# the shield to vss
set x [dict get $jumps shield]
via via2 $x [dict get $upperM vss]
reach vss [dict get $upperM vss] $x

# Pins: in, gate and hold at the left edge, out, pbias, nbias and the
# supplies at the right, dc_en and test_en at the bottom right of the
# capacitor
foreach {net tracks} [list in $upperT gate $lowerT hold $upperL] {
    reach $net [dict get $tracks $net] 0.2
    label_on $net metal2 0.3 [dict get $tracks $net]
}
foreach {net tracks} [list out $upperT pbias $lowerL nbias $lowerL vss $upperL vdd $upperL] {
    reach $net [dict get $tracks $net] $edge
    label_on $net metal2 [expr {$edge - 0.1}] [dict get $tracks $net]
}
foreach {net x} $xpins {
    pin $net $net [dict get $lowerL $net] $x 0.2
}

# inner nets that benches may probe
label_on srcdeg metal2 $rsx [dict get $upperT srcdeg]
label_on integ metal2 [dict get $jumps integ] [dict get $upperM integ]

overlaps
tracklines

gds write $out/tia_dcc.gds
save $out/tia_dcc
quit -noprompt
