# Analog top of the front end: the drawn core and the four blocks placed as cells

set top tia_afe
source [file join [file dirname [info script]] draw.tcl]

set blocks {tia_core tia_bias st_inject st_sampler st_comparator tia_dcc}
addpath [pwd]/$out
foreach block $blocks {addpath [pwd]/$out/cells/$block}

# A block's extent and its labels, read from its saved cell
proc outline {block} {
    load $block
    select top cell
    set extent [lmap value [box values] {expr {$value * 0.005}}]
    load $::top
    set labels {}
    set file [open $::out/$block.mag]
    while {[gets $file line] >= 0} {
        if {[lindex $line 0] ne "rlabel"} continue
        lassign [lrange $line 1 5] layer x1 y1 x2 y2
        dict set labels [lindex $line end] \
            [list $layer [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    }
    close $file
    return [list $extent $labels]
}

# Block placed with the lower left of its extent at x y. Its extent and
# labels are kept in top coordinates under the instance's name.
proc place {name block x y} {
    lassign [outline $block] extent labels
    lassign $extent x1 y1 x2 y2
    box [u $x] [u $y] [u $x] [u $y]
    getcell $block
    identify $name
    set ::frame($name) [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    dict for {label where} $labels {
        lassign $where layer lx ly
        set ::pin($name,$label) [list $layer [expr {$x + $lx - $x1}] [expr {$y + $ly - $y1}]]
    }
}

proc px {name label} {return [lindex $::pin($name,$label) 1]}
proc py {name label} {return [lindex $::pin($name,$label) 2]}
proc edge {name side} {return [lindex $::frame($name) [lsearch {x1 y1 x2 y2} $side]]}

# Supply crossing: both metals over the overlap and an array of cuts inside
proc crossing {x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# Port of tia_afe: a label over a metal rectangle at the outer edge, made a
# Magic port numbered in the order of the schematic
set order {vdd vss in gate out iref thr_com thr_lo thr_hi cf0 cf1 cf2 cf3
    sample inject sel_lo sel_hi strobe comp dc_en test_en in_dcc dcc_hold dcc_gate}
set drawn {}
proc terminal {name layer x1 y1 x2 y2} {
    set index [lsearch $::order $name]
    if {$index < 0 || $name in $::drawn} {error "port $name is not in the schematic or drawn twice"}
    rect $layer $x1 $y1 $x2 $y2
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    label $name c $layer
    port make [expr {$index + 1}]
    switch $name {
        vdd {port use power; port class bidirectional}
        vss {port use ground; port class bidirectional}
        out - comp - in_dcc - dcc_hold {port use signal; port class output}
        default {port use signal; port class input}
    }
    lappend ::drawn $name
}

# label of an inner net on metal of its own in this cell
proc probe {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label_on $name $layer $x $y
}


# Floorplan. The test mirror sits at the bottom left, the ambient-light block
# above it next to in, and the core above both keeps the left edge. Right of
# the core's pins a column holds the sampler and the comparator at the
# bottom and the bias block above them. Every block stands on a channel
# that carries inject between the three blocks that take it, so that no
# clocked line comes near the hold capacitor or the sense nets.
set channel 3.0
set gap 3.1
set lanes 15.8
set between 7.0

place XINJECT st_inject 0.0 $channel
place XDCC tia_dcc 6.0 [expr {[edge XINJECT y2] + $gap}]
place XCORE tia_core 0.0 [expr {[edge XDCC y2] + $gap}]
set xright [expr {[edge XCORE x2] + $lanes}]
place XSAMPLER st_sampler $xright $channel
place XCOMP st_comparator [expr {[edge XSAMPLER x2] + $between}] $channel

# Bias block with its pbias level with the core's, so that one straight strap
# joins them. A shorter core (a slip in its rows) would bring it down onto
# out's channel, so it then sits on the channel and pbias jogs up to it.
lassign [outline tia_bias] extent labels
set ylevel [expr {[py XCORE pbias] - [lindex [dict get $labels pbias] 2] + [lindex $extent 1]}]
place XBIAS tia_bias $xright [expr {max($ylevel, [edge XSAMPLER y2] + 6.0)}]
set outy [expr {([edge XSAMPLER y2] + [edge XBIAS y1]) / 2.0}]

set width [expr {max([edge XCOMP x2], [edge XBIAS x2])}]
set height [expr {max([edge XCORE y2], [edge XBIAS y2])}]


# in and gate. The mirror's switch drain rises into the core's input line at
# the left edge, past the ambient-light block, under a vss plate. gate leaves the core under its vss rail
# rather than over the mirror's switch, whose gate lines are clocked.
set xin [px XCORE in]
set yjog [expr {[edge XINJECT y2] + 0.4}]
vwire metal2 [px XINJECT in] [expr {[py XINJECT in] - 0.2}] [expr {$yjog + 0.19}] 0.3
via via2 [px XINJECT in] $yjog
hwire metal3 [expr {$xin - 0.3}] [expr {[px XINJECT in] + 0.19}] $yjog 0.6
vwire metal3 $xin [expr {$yjog - 0.3}] [py XCORE in] 0.6
terminal in metal3 0.0 [expr {[py XCORE in] - 0.3}] $xin [expr {[py XCORE in] + 0.3}]

set xgate [px XCORE gate]
set ygate [py XCORE vss]
vwire metal2 $xgate [expr {$ygate - 0.18}] [py XCORE gate] 0.36
hwire metal2 0.5 [expr {$xgate + 0.18}] $ygate 0.36
terminal gate metal2 0.0 [expr {$ygate - 0.18}] 0.5 [expr {$ygate + 0.18}]

rect metal4 0.0 [edge XINJECT y2] [expr {$xin + 1.1}] [expr {[py XCORE in] + 0.9}]

terminal iref metal4 0.0 [expr {[py XINJECT iref] - 0.4}] 0.5 [expr {[py XINJECT iref] + 0.4}]


# Trim pins up to the top edge on metal5, the lowest bit furthest right so
# that no two of them cross
set x [expr {[px XCORE cf3] + 4.0}]
foreach bit {3 2 1 0} {
    set y [py XCORE cf$bit]
    stack [px XCORE cf$bit] $y metal2 metal4
    hwire metal4 [px XCORE cf$bit] $x $y 0.5
    via via4 $x $y
    vwire metal5 $x [expr {$y - 0.84}] [expr {$height - 1.0}] 1.6
    terminal cf$bit metal5 [expr {$x - 0.8}] [expr {$height - 1.0}] [expr {$x + 0.8}] $height
    set x [expr {$x + 3.3}]
}


# Lanes between the core and the right-hand column: ncas, nbias and out on
# metal3, then the vss and vdd trunks on metal5
set xcore [edge XCORE x2]
set xncas [expr {$xcore + 0.9}]
set xnbias [expr {$xcore + 1.9}]
set xout [expr {$xcore + 3.1}]
set vss1 [expr {$xcore + 4.6}]
set vss2 [expr {$vss1 + 4.0}]
set vdd1 [expr {$vss2 + 1.6}]
set vdd2 [expr {$vdd1 + 4.0}]
set trunkfoot [expr {$channel + 4.0}]
rect metal5 $vss1 $trunkfoot $vss2 $height
rect metal5 $vdd1 $trunkfoot $vdd2 $height
terminal vss metal5 $vss1 [expr {$height - 1.0}] $vss2 $height
terminal vdd metal5 $vdd1 [expr {$height - 1.0}] $vdd2 $height

# Bias lines. pbias runs straight across, ncas and nbias climb from the
# core's pins to the bias block's.
set xpin [expr {[px XCORE pbias] - 0.5}]
if {abs([py XBIAS pbias] - [py XCORE pbias]) < 0.001} {
    hwire metal4 $xpin [expr {[edge XBIAS x1] + 0.5}] [py XCORE pbias] 0.8
} else {
    # the jog runs up beside out's lane, left of the trunks, because the
    # bias block's supply straps cross the column at its own levels
    set xjog [expr {$xout + 0.9}]
    hwire metal4 $xpin [expr {$xjog + 0.26}] [py XCORE pbias] 0.8
    via via3 $xjog [py XCORE pbias]
    vwire metal3 $xjog [py XCORE pbias] [py XBIAS pbias] 0.6
    via via3 $xjog [py XBIAS pbias]
    hwire metal4 [expr {$xjog - 0.26}] [expr {[edge XBIAS x1] + 0.5}] [py XBIAS pbias] 0.8
}
foreach net {ncas nbias} x [list $xncas $xnbias] {
    hwire metal4 $xpin [expr {$x + 0.26}] [py XCORE $net] 0.8
    via via3 $x [py XCORE $net]
    vwire metal3 $x [py XCORE $net] [py XBIAS $net] 0.6
    via via3 $x [py XBIAS $net]
    hwire metal4 [expr {$x - 0.26}] [expr {[edge XBIAS x1] + 0.5}] [py XBIAS $net] 0.8
    probe $net metal3 $x [expr {([py XCORE $net] + [py XBIAS $net]) / 2.0}]
}
probe pbias metal4 [expr {$xcore + 1.4}] [py XCORE pbias]

# Supplies of the core, the bias block and the mirror, 3 um on metal4 into
# the trunks. The core's crossings are 5 um tall, so that its 4.2 mA passes
# through six via4 cuts.
foreach {net name} {vss XCORE vdd XCORE vss XBIAS vdd XBIAS vss XINJECT vdd XINJECT} {
    set y [py $name $net]
    set x1 [set ${net}1]
    set x2 [set ${net}2]
    if {$name eq "XBIAS"} {
        rect metal4 $x1 [expr {$y - 1.5}] [expr {[px $name $net] + 0.5}] [expr {$y + 1.5}]
    } else {
        rect metal4 [expr {[px $name $net] - 0.5}] [expr {$y - 1.5}] $x2 [expr {$y + 1.5}]
    }
    set half [expr {$name eq "XCORE" ? 2.5 : 1.5}]
    crossing $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# The sampler and the comparator take their supplies from two 2 um lines on
# metal4 across the sampler, clear of its capacitor array above
set yvss [expr {$channel + 6.0}]
set yvdd [expr {$channel + 16.0}]
set xend [expr {[edge XCOMP x1] - 0.7}]
hwire metal4 $vss1 $xend $yvss 2.0
hwire metal4 $vdd1 $xend $yvdd 2.0
crossing $vss1 [expr {$yvss - 1.0}] $vss2 [expr {$yvss + 1.0}]
crossing $vdd1 [expr {$yvdd - 1.0}] $vdd2 [expr {$yvdd + 1.0}]
foreach name {XSAMPLER XCOMP} {
    set x0 [edge $name x1]
    foreach net {vss vdd} dx {1.0 2.5} line [list $yvss $yvdd] {
        set x [expr {$x0 - $dx}]
        set y [py $name $net]
        hwire metal2 [expr {$x - 0.2}] [expr {$x0 + 0.4}] $y 0.3
        stack $x $y metal2 metal4
        vwire metal4 $x [expr {min($y, $line) - 0.3}] [expr {max($y, $line) + 0.3}] 0.6
    }
}

# out: from the core's pin down to the sampler and up to the channel under
# the bias block, then to the right edge
hwire metal4 $xpin [expr {$xout + 0.26}] [py XCORE out] 0.8
via via3 $xout [py XCORE out]
hwire metal2 [expr {$xout - 0.19}] [expr {[edge XSAMPLER x1] + 0.4}] [py XSAMPLER out] 0.3
via via2 $xout [py XSAMPLER out]
vwire metal3 $xout [expr {[py XSAMPLER out] - 0.19}] [expr {max($outy, [py XCORE out]) + 0.3}] 0.6
via via3 $xout $outy
hwire metal4 [expr {$xout - 0.26}] [expr {$width - 0.5}] $outy 0.8
terminal out metal4 [expr {$width - 0.5}] [expr {$outy - 0.4}] $width [expr {$outy + 0.4}]


# inp and inm from the sampler's metal5 to the comparator's metal2
set xstack [expr {[edge XCOMP x1] - 1.6}]
foreach net {inp inm} {
    set ys [py XSAMPLER $net]
    set yc [py XCOMP $net]
    hwire metal5 [expr {[px XSAMPLER $net] - 0.3}] [expr {$xstack + 0.84}] $ys 1.6
    stack $xstack $ys metal3 metal5
    vwire metal3 $xstack [expr {min($ys, $yc) - 0.2}] [expr {max($ys, $yc) + 0.2}] 0.4
    via via2 $xstack $yc
    hwire metal2 [expr {$xstack - 0.19}] [expr {[edge XCOMP x1] + 0.4}] $yc 0.38
}

# Thresholds down to the bottom edge between the sampler and the comparator
set x [expr {[edge XSAMPLER x2] + 1.1}]
foreach net {thr_com thr_lo thr_hi} {
    set y [py XSAMPLER $net]
    hwire metal2 [expr {[px XSAMPLER $net] - 0.2}] [expr {$x + 0.19}] $y 0.3
    via via2 $x $y
    vwire metal3 $x 0.5 [expr {$y + 0.19}] 0.4
    terminal $net metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.5
    set x [expr {$x + 1.0}]
}

# Control lines: inject joins the mirror, the sampler and the comparator's
# enable in the channel, the others drop straight to the bottom edge
set yinject [expr {$channel / 2.0}]
hwire metal2 [expr {[px XINJECT inject] - 0.2}] [expr {[px XCOMP enable] + 0.2}] $yinject 0.4
vwire metal2 [px XINJECT inject] $yinject [expr {[py XINJECT inject] + 0.1}] 0.3
foreach {name net} {XSAMPLER inject XCOMP enable} {
    vwire metal3 [px $name $net] [expr {$yinject - 0.2}] [expr {[py $name $net] + 0.1}] 0.4
    via via2 [px $name $net] $yinject
}
vwire metal3 [px XSAMPLER inject] 0.5 $yinject 0.4
terminal inject metal3 [expr {[px XSAMPLER inject] - 0.2}] 0.0 [expr {[px XSAMPLER inject] + 0.2}] 0.5
foreach {name net} {XSAMPLER sample XSAMPLER sel_lo XSAMPLER sel_hi XCOMP strobe XCOMP comp} {
    set x [px $name $net]
    vwire metal3 $x 0.5 [expr {[py $name $net] + 0.1}] 0.4
    terminal $net metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.5
}


# Ambient-light block. The source's own pin and the loop's cut leave at the
# left edge under in's plate, and are joined outside. out is taken from its
# lane, nbias from its lane extended down, and pbias from a lane of its own
# right of out's. The supplies reach the trunks on metal4 above and below
# the block's pins, and dc_en and test_en drop to the bottom edge right of
# the test mirror.
foreach {net name} {in in_dcc hold dcc_hold gate dcc_gate} {
    set y [py XDCC $net]
    hwire metal2 0.4 [expr {[px XDCC $net] + 0.2}] $y 0.3
    terminal $name metal2 0.0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}

set xpbias [expr {$xout + 1.0}]
foreach net {out nbias pbias} x [list $xout $xnbias $xpbias] {
    set y [py XDCC $net]
    hwire metal2 [expr {[px XDCC $net] - 0.2}] [expr {$x + 0.19}] $y 0.3
    via via2 $x $y
}
vwire metal3 $xnbias [expr {[py XDCC nbias] - 0.3}] [py XCORE nbias] 0.6
vwire metal3 $xpbias [expr {[py XDCC pbias] - 0.3}] [expr {[py XCORE pbias] + 0.3}] 0.6
via via3 $xpbias [py XCORE pbias]

foreach net {vss vdd} dx {1.0 2.0} dy {-3.0 3.0} {
    set x [expr {[edge XDCC x2] + $dx}]
    set y [py XDCC $net]
    set ystrap [expr {$y + $dy}]
    hwire metal2 [expr {[px XDCC $net] - 0.2}] [expr {$x + 0.19}] $y 0.3
    via via2 $x $y
    vwire metal3 $x [expr {min($y, $ystrap) - 0.3}] [expr {max($y, $ystrap) + 0.3}] 0.6
    rect metal4 [expr {$x - 0.5}] [expr {$ystrap - 1.5}] [set ${net}2] [expr {$ystrap + 1.5}]
    via via3 $x $ystrap
    crossing [set ${net}1] [expr {$ystrap - 1.5}] [set ${net}2] [expr {$ystrap + 1.5}]
}

foreach net {dc_en test_en} {
    set x [px XDCC $net]
    vwire metal3 $x 0.5 [expr {[py XDCC $net] + 0.1}] 0.4
    terminal $net metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.5
}

# Inner nets that the benches probe, labelled where the blocks label them
foreach {name net} {XCORE a XCORE b XCORE x XSAMPLER inp XSAMPLER inm XSAMPLER far_out XSAMPLER far_thr} {
    lassign $pin($name,$net) layer x y
    probe $net $layer $x $y
}

# The degenerated side of the reference, under the name that the flat
# extraction gives it, so that the start-up bench finds it under a layout
# fault too, when nets are named by this cell's labels alone
probe xbias_nsrc {*}$pin(XBIAS,nsrc)
foreach net {srcdeg integ} {probe xdcc_$net {*}$pin(XDCC,$net)}

foreach name $order {
    if {$name ni $drawn} {error "port $name is not drawn"}
}

property FIXED_BBOX "0 0 [u $width] [u $height]"
gds write $out/tia_afe.gds
lef write $out/tia_afe -hide
save $out/tia_afe
quit -noprompt
