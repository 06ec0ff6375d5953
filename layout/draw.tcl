# Drawing helpers shared by the block scripts, in um
#
# A block script sets top to its cell's name and sources this file. Generated
# devices are saved in a cells folder of the block's own, so that blocks can
# be drawn at the same time.

set out build/layout
set cells $out/cells/$top
file delete -force $cells
file mkdir $cells
addpath [pwd]/$cells
drc off
snap internal
load $top -force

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

# A device from the kit's generator, made and saved once for each set of
# parameters; returns its cell and FIXED_BBOX
proc generated {model args} {
    set key [list $model {*}$args]
    if {![info exists ::made($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
        load $cell
        set fixed [property FIXED_BBOX]
        save $::cells/$cell
        set ::made($key) [list $cell $fixed]
    }
    return $::made($key)
}

# Generated devices. Each is placed by the lower left of its FIXED_BBOX, and
# its diffusion contacts and gate contacts are read back from the saved cell
# so that straps can find the stripes and pads of any size.
proc device {name model x y args} {
    lassign [generated $model {*}$args] cell fixed
    load $::top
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
    set file [open $::cells/$cell.mag]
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


# Helpers of the bias block and the test mirror

# device, with the y span of the diffusion contacts kept as sy1 and sy2,
# since a device with gate contacts on one side only is off centre
proc fet {name model x y args} {
    device $name $model $x $y {*}$args
    lassign $::made([list $model {*}$args]) cell
    set low {}
    set high {}
    set layer ""
    set file [open $::cells/$cell.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect" || $layer ni {ndiffc pdiffc}} continue
        lappend low [lindex $line 2]
        lappend high [lindex $line 4]
    }
    close $file
    set cy [get $name cy]
    dict set ::dev($name) sy1 [expr {$cy + [tcl::mathfunc::min {*}$low] * 0.005}]
    dict set ::dev($name) sy2 [expr {$cy + [tcl::mathfunc::max {*}$high] * 0.005}]
}

# Stripes strapped by net to metal2 tracks across a device. nets names the
# net of each stripe from the left ("-" leaves one free) and ys the y of
# each net's track.
proc tracks {name nets ys {width 0.3}} {
    foreach sx [get $name stripes] net $nets {
        if {$net eq "-"} continue
        via via1 $sx [dict get $ys $net]
        lappend xs($net) $sx
    }
    foreach net [array names xs] {
        set x1 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.18}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.18}]
        hwire metal2 $x1 $x2 [dict get $ys $net] $width
    }
}

proc stripe {name index} {return [lindex [get $name stripes] $index]}

# gate pads of one side (above or below) sorted by x
proc padrow {name half} {
    set cy [get $name cy]
    set list {}
    foreach pad [get $name pads] {
        if {($half eq "above") == ([lindex $pad 1] > $cy)} {lappend list $pad}
    }
    return [lsort -real -index 0 $list]
}

# Gate pads of some fingers (indices into the side's pads) joined by a
# metal1 bar; returns the bar's y
proc gatebar {name half first last} {
    set pads [padrow $name $half]
    lassign [lindex $pads $first] x1 y
    set x2 [lindex $pads $last 0]
    hwire metal1 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] $y 0.23
    return $y
}

# gate pads tied on metal1 to the ring's bar on their side
proc padtie {name half indices} {
    set pads [padrow $name $half]
    set ring [get $name [expr {$half eq "above" ? "y2" : "y1"}]]
    foreach i $indices {
        lassign [lindex $pads $i] px py
        vwire metal1 $px $py $ring 0.23
    }
}

# stripes run on metal1 to the ring's bar on one side
proc stripetie {name half indices} {
    set ring [get $name [expr {$half eq "above" ? "y2" : "y1"}]]
    set end [get $name [expr {$half eq "above" ? "sy2" : "sy1"}]]
    foreach i $indices {
        vwire metal1 [stripe $name $i] $end $ring 0.23
    }
}

# Risers that are kept, so that two nets' risers crossing each other are
# found before Magic merges them
proc lift {x y net {width 0.6}} {
    lappend ::lifts [list $net [expr {$x - $width / 2.0 - 0.15}] [expr {$x + $width / 2.0 + 0.15}] \
        [expr {min($y, $::rail($net)) - 0.3}] [expr {max($y, $::rail($net)) + 0.3}]]
}
proc rise {x y net {width 0.6}} {lift $x $y $net $width; riser $x $y $net $width}
proc rise2 {x y net {width 0.6}} {lift $x $y $net $width; drop $x $y $net $width}
proc rise1 {x y net {width 0.6}} {lift $x $y $net $width; drop1 $x $y $net $width}
proc clashes {} {
    set count [llength $::lifts]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::lifts $i] net x1 x2 y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::lifts $j] other a1 a2 b1 b2
            if {$net ne $other && $x1 < $a2 && $a1 < $x2 && $y1 < $b2 && $b1 < $y2} {
                error "risers of $net and $other cross near x = $x1"
            }
        }
    }
}

# Rails over the span of the risers that reach them, drawn once all are in
proc rails {} {
    foreach name [array names ::reach] {
        set width [expr {[regexp {^(vss|vdd)} $name] ? 3.0 : 0.8}]
        hwire metal4 [expr {[tcl::mathfunc::min {*}$::reach($name)] - 0.5}] \
            [expr {[tcl::mathfunc::max {*}$::reach($name)] + 0.5}] $::rail($name) $width
    }
}

# A metal3 lane joining rails of one net, with an array of via3 cuts on a
# supply rail
proc lane {x names width} {
    set ys {}
    foreach name $names {lappend ys $::rail($name)}
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}] $width
    foreach name $names {
        set y $::rail($name)
        if {$width > 1.0} {
            rect metal3 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
            rect metal4 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
            rect via3 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
        } else {
            via via3 $x $y
        }
        lappend ::reach($name) $x
    }
}

# Helpers of the sampler and the comparator

# extent of a generated device, made once, without placing it
proc footprint {model args} {
    lassign [generated $model {*}$args] cell fixed
    load $::top
    lassign $fixed x1 y1 x2 y2
    return [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

# Metal2 tracks. A track is a net at a height; reach records an x on it, and
# tracklines draws each from its first to its last x.
proc reach {net y x} {lappend ::trk([list $net $y]) $x}
proc tracklines {} {
    foreach key [array names ::trk] {
        lassign $key net y
        set xs $::trk($key)
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] $y 0.38
    }
}

# Heights of a channel's tracks from y upwards, 0.6 apart; nets listed
# together share one height. Returns the dict and the y above the last.
proc trackset {y nets} {
    set found {}
    foreach group $nets {
        foreach net $group {dict set found $net $y}
        set y [expr {$y + 0.6}]
    }
    return [list $found [expr {$y - 0.3}]]
}

# Every track of a net joined by a metal3 jumper at x
proc jump {net x} {
    set ys {}
    foreach key [array names ::trk] {
        if {[lindex $key 0] eq $net} {lappend ys [lindex $key 1]}
    }
    if {[llength $ys] < 2} {error "net $net has [llength $ys] tracks to join"}
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    foreach y $ys {
        via via2 $x $y
        reach $net $y $x
    }
}

# Centres of devices in a row from x, each given by its model and size:
# 1.5 um between rings, 2 um between two pfets so that their wells clear.
proc lineup {x parts} {
    set centres {}
    set last ""
    foreach {model size} $parts {
        lassign [footprint $model {*}$size] w
        set gap [expr {[string match pfet* $model] && [string match pfet* $last] ? 2.0 : 1.5}]
        if {$last ne ""} {set x [expr {$x + $gap}]}
        lappend centres [expr {$x + $w / 2.0}]
        set x [expr {$x + $w}]
        set last $model
    }
    return $centres
}

# A row of devices with their rings' lower edges at y. Each part is
# {name model size cx stripes gate ring side}: stripes lists the nets of the
# diffusion stripes from the left, and side the side of the ring that is
# tapped (l or r). Stripes and the ring rise on metal1 to their tracks in
# upper; the gate pads, all below the fingers, are joined and fall to the
# gate's track in lower.
proc slice {y parts upper lower} {
    foreach part $parts {
        lassign $part name model size cx stripes gate ring side
        set options [list {*}$size topc 0 viag$side 100]
        lassign [footprint $model {*}$options] w
        device $name $model [expr {$cx - $w / 2.0}] $y {*}$options
        if {[llength [get $name stripes]] != [llength $stripes]} {
            error "$name has [llength [get $name stripes]] stripes, not [llength $stripes]"
        }
        foreach sx [get $name stripes] net $stripes {
            set ty [dict get $upper $net]
            vwire metal1 $sx [get $name cy] $ty 0.23
            via via1 $sx $ty
            reach $net $ty $sx
        }
        set rx [get $name [expr {$side eq "l" ? "x1" : "x2"}]]
        set ty [dict get $upper $ring]
        vwire metal1 $rx [get $name cy] $ty 0.23
        via via1 $rx $ty
        reach $ring $ty $rx
        set xs {}
        foreach pad [get $name pads] {
            lassign $pad px py
            lappend xs $px
        }
        set xs [lsort -real $xs]
        foreach pad [get $name pads] {
            if {[lindex $pad 1] > [get $name cy]} {error "$name has a gate contact above its fingers"}
        }
        if {[llength $xs] > 1} {
            hwire metal1 [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}] $py 0.23
        }
        set px [lindex $xs 0]
        set ty [dict get $lower $gate]
        vwire metal1 $px $ty $py 0.23
        via via1 $px $ty
        reach $gate $ty $px
    }
}

# A track brought to a pin on metal3 at y, at x
proc pin {name net ytrack x y} {
    vwire metal3 $x [expr {min($y, $ytrack) - 0.2}] [expr {max($y, $ytrack) + 0.2}] 0.4
    via via2 $x $ytrack
    reach $net $ytrack $x
    label_on $name metal3 $x $y
}

# top of a row of parts placed at y, from their generated extents
proc height {y parts} {
    set top $y
    foreach part $parts {
        lassign [footprint [lindex $part 1] {*}[lindex $part 2] topc 0 viag[lindex $part 7] 100] w h
        set top [expr {max($top, $y + $h)}]
    }
    return $top
}

# Parts of a row mirrored about an axis: the right-hand list placed from
# start outwards, and the left-hand list at the mirror images of the first
# of those centres
proc mirrored {axis start right left} {
    set models {}
    foreach {name model size nets gate ring side} $right {lappend models $model $size}
    set centres [lineup $start $models]
    set parts {}
    foreach {name model size nets gate ring side} $right cx $centres {
        lappend parts [list $name $model $size $cx $nets $gate $ring $side]
    }
    foreach {name model size nets gate ring side} $left cx [lrange $centres 0 [expr {[llength $left] / 7 - 1}]] {
        lappend parts [list $name $model $size [expr {2 * $axis - $cx}] $nets $gate $ring $side]
    }
    return $parts
}
