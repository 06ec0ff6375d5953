# Layout of the TIA core, drawn from the kit's device generators

set out build/layout
file delete -force $out/cells
file mkdir $out/cells
addpath [pwd]/$out/cells
drc off
snap internal
load tia_core -force

# Drawing helpers, in um

proc u {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# horizontal and vertical wires of a given width, centred on the line
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# A via is painted with its surround, on metal pads 0.05 um larger
array set viasize {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set viabelow {mcon li via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set viaabove {mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
proc via {type x y} {
    set h [expr {$::viasize($type) / 2.0}]
    set p [expr {$h + 0.05}]
    if {$type eq "via4"} {set p [expr {$h + 0.25}]}
    if {$type ne "mcon"} {
        rect $::viabelow($type) [expr {$x - $h - 0.05}] [expr {$y - $h - 0.05}] \
            [expr {$x + $h + 0.05}] [expr {$y + $h + 0.05}]
    }
    rect $::viaabove($type) [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from one metal up to another at one point
set metals {li metal1 metal2 metal3 metal4 metal5}
set viaup {li mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4}
proc stack {x y from to} {
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    for {set i $first} {$i < $last} {incr i} {
        via [dict get $::viaup [lindex $::metals $i]] $x $y
        set layer [lindex $::metals [expr {$i + 1}]]
        if {$i + 1 < $last && $layer in {metal3 metal4}} {
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# ring sides of abutted devices joined on metal1 across the seams
proc seam {first last args} {
    foreach side $args {
        hwire metal1 [get $first x1] [get $last x2] [get $first $side] 0.23
    }
}

# Generated devices. Each is placed by the lower left of its FIXED_BBOX, and
# its diffusion contacts and gate contacts are read back from the saved cell
# so that straps can find the stripes and pads of any size.
proc device {name model x y args} {
    set key [list $model {*}$args]
    if {[info exists ::made($key)]} {
        lassign $::made($key) cell fixed
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
        load $cell
        set fixed [property FIXED_BBOX]
        save $::out/cells/$cell
        set ::made($key) [list $cell $fixed]
    }
    load tia_core
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell
    identify $name

    set dx [expr {$x - [lindex $fixed 0] * 0.005}]
    set dy [expr {$y - [lindex $fixed 1] * 0.005}]
    set geometry [dict create \
        x1 $x y1 $y \
        x2 [expr {$x + ([lindex $fixed 2] - [lindex $fixed 0]) * 0.005}] \
        y2 [expr {$y + ([lindex $fixed 3] - [lindex $fixed 1]) * 0.005}] \
        cx $dx cy $dy stripes {} pads {} heads {}]
    if {[dict exists $args w]} {dict set geometry whalf [expr {[dict get $args w] / 2.0}]}
    set layer ""
    set file [open $::out/cells/$cell.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect"} continue
        lassign [lrange $line 1 4] a b c d
        set mx [expr {$dx + ($a + $c) * 0.0025}]
        set my [expr {$dy + ($b + $d) * 0.0025}]
        switch $layer {
            ndiffc - pdiffc {dict lappend geometry stripes $mx}
            polycont {dict lappend geometry pads [list $mx $my]}
            xpolycontact {dict lappend geometry heads [list $mx $my]}
        }
    }
    close $file
    dict set geometry stripes [lsort -real -unique [dict get $geometry stripes]]
    set ::dev($name) $geometry
    return $geometry
}

proc get {name key} {return [dict get $::dev($name) $key]}

# Gate pads of a MOS device joined by metal1 bars above and below the
# fingers, and the bars brought out past the ring on one side. Returns the
# x of the metal2 join outside the ring.
proc gates {name side} {
    set cy [get $name cy]
    set bars {}
    foreach half {above below} {
        set xs {}
        set ys {}
        foreach pad [get $name pads] {
            lassign $pad px py
            if {($half eq "above") == ($py > $cy)} {
                lappend xs $px
                set ys $py
            }
        }
        if {$xs eq ""} continue
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.145}]
        set x2 [expr {[lindex $xs end] + 0.145}]
        if {$side eq "left"} {
            set xj [expr {[get $name x1] - 0.7}]
            set x1 [expr {$xj - 0.18}]
        } else {
            set xj [expr {[get $name x2] + 0.7}]
            set x2 [expr {$xj + 0.18}]
        }
        hwire metal1 $x1 $x2 $ys 0.23
        via via1 $xj $ys
        lappend bars $ys
    }
    set bars [lsort -real $bars]
    vwire metal2 $xj [expr {[lindex $bars 0] - 0.18}] [expr {[lindex $bars end] + 0.18}] 0.36
    dict set ::dev($name) gate [list $xj [lindex $bars 0] [lindex $bars end]]
    return $xj
}

# Source and drain stripes of a multi-finger device on two metal2 buses
# across the fingers: the even stripes (the outer ones) on one, the odd
# ones on the other. Returns the y of the lower and upper bus.
proc buses {name lower} {
    set cy [get $name cy]
    set stripes [get $name stripes]
    set half [get $name whalf]
    set height [expr {min(2.0, $half - 0.25)}]
    set ylow [expr {$cy - 0.15 - $height / 2.0}]
    set yhigh [expr {$cy + 0.15 + $height / 2.0}]
    set i 0
    foreach sx $stripes {
        set even [expr {$i % 2 == 0}]
        set y [expr {($even == ($lower eq "even")) ? $ylow : $yhigh}]
        via via1 $sx $y
        incr i
    }
    foreach y [list $ylow $yhigh] {
        hwire metal2 [expr {[lindex $stripes 0] - 0.18}] [expr {[lindex $stripes end] + 0.18}] \
            $y $height
    }
    return [list $ylow $yhigh]
}

# Metal3 riser from a point of a device to the metal4 rail of its net.
# Each rail is drawn at the end, over the span of the risers that reach it.
proc riser {x y net {width 0.6}} {
    set yr $::rail($net)
    vwire metal3 $x [expr {min($y, $yr) - 0.2}] [expr {max($y, $yr) + 0.2}] $width
    via via3 $x $yr
    lappend ::reach($net) $x
}

# riser from a metal2 bus, and from a metal1 pad
proc drop {x y net {width 0.6}} {
    via via2 $x $y
    riser $x $y $net $width
}
proc drop1 {x y net {width 0.6}} {
    stack $x $y metal1 metal3
    riser $x $y $net $width
}

# resistor heads, lower and upper, as {x y} lists sorted by x
proc heads {name} {
    set cy [get $name cy]
    foreach half {low high} {set $half {}}
    foreach head [get $name heads] {
        lassign $head hx hy
        set key [format %.2f $hx]
        if {$hy < $cy} {dict lappend low $key $hy} else {dict lappend high $key $hy}
    }
    set result {}
    foreach half {low high} {
        set list {}
        foreach key [lsort -real [dict keys [set $half]]] {
            set ys [dict get [set $half] $key]
            lappend list [list $key [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
        }
        lappend result $list
    }
    return $result
}

# Deep n-well around a box, its n-well ring tied to vdd along the bottom
proc deepwell {x1 y1 x2 y2 net ties} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::deep_nwell_draw
    foreach x $ties {
        via mcon $x [expr {$y1 - 0.03}]
        drop1 $x [expr {$y1 - 0.03}] $net
    }
}

# pin label on a layer at a point
proc label_on {name layer x y} {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
}

# Rails of a channel, from y upwards; returns the y above the last
proc channel {y nets} {
    foreach net $nets {
        set width [expr {[regexp {^(vss|vdd)} $net] ? 3.0 : 0.8}]
        set ::rail($net) [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + 0.6}]
    }
    return $y
}

# Resistor units abutted in a row and joined in series at alternate ends.
# Returns the two free heads, both at the lower end for an even count.
proc chain {prefix model count x y args} {
    for {set i 0} {$i < $count} {incr i} {
        device $prefix$i $model $x $y {*}$args viagb 100
        set x [get $prefix$i x2]
        lassign [heads $prefix$i] low($i) high($i)
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? "high" : "low"}]
        lassign [lindex [set ${end}($i)] 0] xa ya
        set xb [lindex [set ${end}([expr {$i + 1}])] 0 0]
        hwire metal1 [expr {$xa - 0.125}] [expr {$xb + 0.125}] $ya 0.5
    }
    set last [expr {$count - 1}]
    seam ${prefix}0 $prefix$last y1
    set end [expr {$last % 2 == 0 ? "high" : "low"}]
    return [list [lindex $low(0) 0] [lindex [set ${end}($last)] 0]]
}

# Two buses of a multi-finger device dropped to their rails, the lower at
# each x and the upper at x + dx
proc straps {name lower lowernet uppernet xs dx {width 0.6}} {
    lassign [buses $name $lower] low high
    foreach x $xs {
        drop $x $low $lowernet $width
        drop [expr {$x + $dx}] $high $uppernet $width
    }
}

# n evenly spaced x across a device, leaving margin at each side
proc spread {name n margin} {
    set x1 [expr {[get $name x1] + $margin}]
    set step [expr {([get $name x2] - $margin - $x1) / $n}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {lappend xs [expr {$x1 + $step * $i}]}
    return $xs
}

# ring brought out on its right side to a riser
proc ringright {name net} {
    set x [expr {[get $name x2] + 1.0}]
    hwire metal1 [get $name x2] $x [get $name cy] 0.23
    drop1 $x [get $name cy] $net
}

# Units of a multi-finger device stacked in a column on shared rings. Their
# buses meet risers that cross the whole column, and the ring is tied with
# the lower bus. Returns the x of the gate join.
proc column {prefix model x y rows size lowernet uppernet side risers} {
    for {set i 0} {$i < $rows} {incr i} {
        device $prefix$i $model $x $y {*}$size viagb 100 viagt 100
        set xgate [gates $prefix$i $side]
        lassign [buses $prefix$i even] low($i) high($i)
        lappend rings $y
        set y [get $prefix$i y2]
    }
    lappend rings $y
    set last [expr {$rows - 1}]
    vwire metal2 $xgate [lindex [get ${prefix}0 gate] 1] [lindex [get $prefix$last gate] 2] 0.36
    set lowerup [expr {$::rail($lowernet) > $y}]
    set upperup [expr {$::rail($uppernet) > $y}]
    foreach x [spread ${prefix}0 $risers 3.0] {
        riser $x [lindex $rings [expr {$lowerup ? 0 : "end"}]] $lowernet
        for {set k 0} {$k < $rows} {incr k} {via via2 $x $low($k)}
        foreach ring $rings {stack $x $ring metal1 metal3}
        set x [expr {$x + 3.0}]
        riser $x [expr {$upperup ? $high(0) : $high($last)}] $uppernet
        for {set k 0} {$k < $rows} {incr k} {via via2 $x $high($k)}
    }
    return $xgate
}

# MIM with its top plate brought out below on metal4 to a riser, and its
# bottom plate reached by a riser at the left
proc mim {name x y size top bottom} {
    device $name cap_mim_m3_1 $x $y w $size l $size
    set xt [expr {$x + $size / 2.0}]
    set yt [expr {$y - 2.0}]
    rect metal4 [expr {$xt - 0.5}] [expr {$yt - 0.3}] [expr {$xt + 0.5}] [expr {$y + 0.4}]
    via via3 $xt $yt
    riser $xt $yt $top
    riser [expr {$x + 1.0}] [expr {$y + 0.8}] $bottom
}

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
