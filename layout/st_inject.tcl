# Layout of the self-test current injector, drawn from the kit's device generators

set top st_inject
source [file join [file dirname [info script]] draw.tcl]

set lifts {}

# First row: the mirror as one row of fingers, the inject buffer and Rb beside it.
# A dummy finger at each end; the drains in centroid order, the input's two
# at the centre.
set row1 2.0
fet M nfet_01v8 2.0 $row1 w 10 l 4 nf 18 botc 0 viagb 100 viagt 100
set drains {dout dout dout din din dout dout dout}
set nets {vss vss}
foreach net $drains {lappend nets $net vss}
lappend nets vss
set sc [expr {([get M sy1] + [get M sy2]) / 2.0}]
set ys [dict create dout [expr {$sc + 2.0}] din [expr {$sc - 2.0}]]
tracks M [lmap net $nets {expr {$net eq "vss" ? "-" : $net}}] $ys 0.36
set sources {}
set i 0
foreach net $nets {
    if {$net eq "vss"} {lappend sources $i}
    incr i
}
stripetie M below $sources
set mbar [gatebar M above 1 16]
padtie M above {0 17}

# inverters, each source on its ring
set x [expr {[get M x2] + 3.0}]
foreach {name model width} {
    XMbn1 nfet_01v8 0.42
    XMbp1 pfet_01v8 0.84
    XMbn2 nfet_01v8 0.42
    XMbp2 pfet_01v8 0.84
} {
    fet $name $model $x $row1 w $width l 0.15 nf 1 botc 0 viagb 100
    stripetie $name below {0}
    set x [expr {[get $name x2] + 2.5}]
}

# Rb, both ends at its foot
lassign [chain RB res_high_po_0p35 4 [expr {$x + 1.0}] $row1 l 7.5] rbstart rbend
set right [expr {[get RB3 x2] + 2.0}]

set row1top [expr {max([get M y2], [get RB0 y2])}]

# Channel between the rows
set y [channel [expr {$row1top + 1.5}] {gate din dout iref vss1 inject_b inject_on vdd1}]
set row2 [expr {$y + 2.0}]

# mirror to the channel, away from the second row's devices
set x [stripe M 10]
rise2 $x [dict get $ys din] din 0.6
foreach index {14 16} {
    rise2 [stripe M $index] [dict get $ys dout] dout 0.6
}
set x [expr {([stripe M 12] + [stripe M 13]) / 2.0}]
rise1 $x $mbar gate
foreach index {0 18} {
    rise1 [stripe M $index] [get M y1] vss1
}

# inverters: drains out to the right, each ring from its bar at the left
foreach name {XMbn1 XMbp1 XMbn2 XMbp2} net {inject_b inject_b inject_on inject_on} \
    ring {vss1 vdd1 vss1 vdd1} {
    set ymid [expr {([get $name sy1] + [get $name sy2]) / 2.0}]
    set xd [expr {[get $name x2] + 0.6}]
    via via1 [stripe $name 1] $ymid
    hwire metal2 [stripe $name 1] $xd $ymid 0.3
    rise2 $xd $ymid $net 0.4
    set xr [expr {[get $name x1] - 0.6}]
    hwire metal1 $xr [expr {[get $name x1] + 0.3}] [get $name y1] 0.23
    rise1 $xr [get $name y1] $ring 0.4
}
rise1 {*}$rbstart iref 0.4
rise1 {*}$rbend gate 0.4
set x [expr {[get RB3 x2] + 1.0}]
hwire metal1 [expr {[get RB3 x2] - 0.3}] $x [get RB3 y1] 0.23
rise1 $x [get RB3 y1] vss1 0.4
# second stage's gates from inject_b
foreach name {XMbn2 XMbp2} {
    lassign [lindex [padrow $name above] 0] px py
    vwire metal1 $px $py [expr {$py + 0.4}] 0.36
    rise1 $px [expr {$py + 0.4}] inject_b 0.4
}
# first stage's gates to the inject pin at the bottom edge
set yinject [expr {[get XMbn1 y2] + 0.6}]
foreach name {XMbn1 XMbp1} {
    lassign [lindex [padrow $name above] 0] px py
    vwire metal1 $px $py $yinject 0.36
    via via1 $px $yinject
    lappend injectx $px
}
set xpin [expr {[get XMbn1 x1] - 1.5}]
hwire metal2 [expr {$xpin - 0.15}] [expr {[lindex $injectx end] + 0.18}] $yinject 0.36
vwire metal2 $xpin 0.0 $yinject 0.3
label_on inject metal2 $xpin 0.2

# Second row: the steering pair at the left, below the in pin, then the
# cascodes in one row
set cascode {w 2 l 0.5 botc 0 viagb 100 viagt 100}
set x 8.0
set parts {DC0 1 CL 3 CI 2 CR 3 DC1 1}
foreach {name fingers} $parts {
    fet $name nfet_01v8 $x $row2 {*}$cascode nf $fingers
    set x [get $name x2]
}
seam DC0 DC1 y1 y2
set sc [expr {([get CL sy1] + [get CL sy2]) / 2.0}]
set ys [dict create steer [expr {$sc + 0.75}] dout [expr {$sc + 0.25}] \
    din [expr {$sc - 0.25}] gate [expr {$sc - 0.75}]]
tracks CL {dout steer dout steer} $ys 0.2
tracks CI {din gate din} $ys 0.2
tracks CR {steer dout steer dout} $ys 0.2
hwire metal2 [expr {[stripe CL 1] - 0.18}] [expr {[stripe CR 2] + 0.18}] [dict get $ys steer] 0.2
hwire metal2 [expr {[stripe CL 0] - 0.18}] [expr {[stripe CR 3] + 0.18}] [dict get $ys dout] 0.2
foreach name {DC0 DC1} {
    stripetie $name below {0 1}
    padtie $name above {0}
}
set pads [padrow CR above]
set x1 [expr {[lindex [padrow CL above] 0 0] - 0.145}]
set x2 [expr {[lindex $pads end 0] + 0.145}]
set cbar [lindex $pads 0 1]
hwire metal1 $x1 $x2 $cbar 0.23

rise2 [stripe CL 0] [dict get $ys dout] dout 0.4
rise2 [stripe CR 3] [dict get $ys dout] dout 0.4
rise2 [stripe CI 2] [dict get $ys din] din 0.4
rise2 [stripe CI 1] [dict get $ys gate] gate 0.4
rise1 [get CL x2] $cbar iref 0.4
rise1 [stripe DC0 0] [get DC0 y1] vss1 0.4
rise1 [stripe DC1 1] [get DC1 y1] vss1 0.4

# steering pair: in, steer and vdd stripes, the in switch's gate below and
# the dump switch's gate above
set steery [dict get $ys steer]
fet SW nfet_01v8 3.0 [expr {$steery - 1.785}] w 2 l 0.15 nf 2 viagb 100
set dy [expr {$steery - ([get SW sy1] + [get SW sy2]) / 2.0}]
if {abs($dy) > 0.3} {error "the steering pair's stripes miss the steer track"}
via via1 [stripe SW 1] $steery
hwire metal2 [stripe SW 1] [stripe CL 1] $steery 0.2
set yvdd [expr {$steery - 0.6}]
set xvdd [expr {[stripe SW 2] + 0.9}]
via via1 [stripe SW 2] $yvdd
hwire metal2 [stripe SW 2] $xvdd $yvdd 0.3
rise2 $xvdd $yvdd vdd1 0.4
lassign [lindex [padrow SW below] 0] px py
set x [expr {[get SW x1] - 0.5}]
hwire metal1 $x $px $py 0.23
rise1 $x $py inject_on 0.4
lassign [lindex [padrow SW above] 0] px py
set yover [expr {[get SW y2] + 0.6}]
vwire metal1 $px $py $yover 0.23
via via1 $px $yover
set xb [expr {[get SW x2] + 1.9}]
hwire metal2 $px $xb $yover 0.3
rise2 $xb $yover inject_b 0.4
set x [expr {[get SW x1] - 1.6}]
hwire metal1 $x [expr {[get SW x1] + 0.3}] [get SW y1] 0.23
rise1 $x [get SW y1] vss1 0.4

# in rises from its stripe to the pin at the top edge
set topedge [expr {max([get SW y2], [get CL y2]) + 1.0}]
set xin [stripe SW 0]
set yin [expr {[get SW sy2] - 0.2}]
via via1 $xin $yin
vwire metal2 $xin $yin $topedge 0.3
label_on in metal2 $xin [expr {$topedge - 0.2}]

clashes

# pins: iref at the left edge, the supplies at the right
lappend reach(iref) 0.5
label_on iref metal4 0.6 $rail(iref)
foreach name {vss1 vdd1} {
    lappend reach($name) $right
    label_on [string trimright $name 1] metal4 [expr {$right - 0.1}] $rail($name)
}
rails

gds write $out/st_inject.gds
save $out/st_inject
quit -noprompt
