# Layout of the self-test comparator

set top st_comparator
source [file join [file dirname [info script]] draw.tcl]

set nmin {w 0.42 l 0.15 nf 1}
set pmin {w 0.84 l 0.15 nf 1}

proc centred {x parts} {
    set models {}
    foreach part $parts {lappend models [lindex $part 1] [lindex $part 2]}
    set placed {}
    foreach part $parts cx [lineup $x $models] {
        lappend placed [linsert $part 3 $cx]
    }
    return $placed
}

# Enable and strobe buffers
lassign [trackset 1.0 {enable strobe enable_b strobe_b strobe_buf}] lower1 y
set row1 [expr {$y + 0.8}]
set parts1 [centred 2.0 [list \
    [list EN_N1 nfet_01v8 $nmin {enable_b vss} enable vss l] \
    [list EN_P1 pfet_01v8 $pmin {enable_b vdd} enable vdd l] \
    [list EN_N2 nfet_01v8 $nmin {enable_on vss} enable_b vss l] \
    [list EN_P2 pfet_01v8 $pmin {enable_on vdd} enable_b vdd l] \
    [list ST_N1 nfet_01v8 $nmin {strobe_b vss} strobe vss l] \
    [list ST_P1 pfet_01v8 $pmin {strobe_b vdd} strobe vdd l] \
    [list ST_N2 nfet_01v8 {w 1 l 0.15 nf 1} {strobe_buf vss} strobe_b vss l] \
    [list ST_P2 pfet_01v8 {w 2 l 0.15 nf 1} {strobe_buf vdd} strobe_b vdd l] \
    [list ST_N3 nfet_01v8 {w 2 l 0.15 nf 1} {reset vss} strobe_buf vss l] \
    [list ST_P3 pfet_01v8 {w 4 l 0.15 nf 1} {reset vdd} strobe_buf vdd l]]]
lassign [trackset [expr {[height $row1 $parts1] + 0.8}] {vss vdd enable_b enable_on strobe_b strobe_buf reset}] upper1 y
slice $row1 $parts1 $upper1 $lower1

# NOR latch that holds the decision, its halves mirrored about the axis so
# that latch_p and latch_m see the same load, and the output inverter
set axis 24.0
lassign [trackset [expr {$y + 1.2}] {{latch_p latch_m} vss q q_b}] lower2 y
set row2 [expr {$y + 0.8}]
set right {
    QB_N1 nfet_01v8 {w 0.42 l 0.15 nf 1} {q_b vss} latch_m vss r
    QB_P1 pfet_01v8 {w 1 l 0.15 nf 1} {qb_stack vdd} latch_m vdd r
    QB_N2 nfet_01v8 {w 0.42 l 0.15 nf 1} {q_b vss} q vss r
    QB_P2 pfet_01v8 {w 1 l 0.15 nf 1} {q_b qb_stack} q vdd r
    OUT_N nfet_01v8 {w 0.84 l 0.15 nf 1} {comp vss} q_b vss r
    OUT_P pfet_01v8 {w 1.68 l 0.15 nf 1} {comp vdd} q_b vdd r
}
set left {
    Q_N1 nfet_01v8 {w 0.42 l 0.15 nf 1} {vss q} latch_p vss l
    Q_P1 pfet_01v8 {w 1 l 0.15 nf 1} {vdd q_stack} latch_p vdd l
    Q_N2 nfet_01v8 {w 0.42 l 0.15 nf 1} {vss q} q_b vss l
    Q_P2 pfet_01v8 {w 1 l 0.15 nf 1} {q q_stack} q_b vdd l
}
set parts2 [mirrored $axis [expr {$axis + 0.75}] $right $left]
lassign [trackset [expr {[height $row2 $parts2] + 0.8}] {vss vdd q q_b {q_stack qb_stack} comp}] upper2 y
slice $row2 $parts2 $upper2 $lower2
foreach name {Q_P2 OUT_P} {reach vss [dict get $lower2 vss] [get $name [expr {$name eq "Q_P2" ? "x1" : "x2"}]]}

# StrongARM, mirror images about the axis: tail on the axis, then the
# input pair, the cross-coupled pfets and nfets, and the reset switches
lassign [trackset [expr {$y + 1.2}] {{amp_m amp_p} vss latch_p reset latch_m vss3}] lower3 y
set row3 [expr {$y + 0.8}]
set tail {w 4 l 0.15 nf 1}
set right {
    MIN_M pfet_01v8_lvt {w 8 l 1 nf 2} {tail drain_m tail} amp_p vdd r
    MLP_M pfet_01v8_lvt {w 4 l 0.5 nf 1} {drain_m latch_m} latch_p vdd r
    MLN_M nfet_01v8 {w 1 l 0.5 nf 1} {vss latch_m} latch_p vss r
    MR2 nfet_01v8 {w 0.84 l 0.15 nf 1} {vss drain_m} reset vss r
    MR4 nfet_01v8 {w 0.84 l 0.15 nf 1} {vss latch_m} reset vss r
}
set left {
    MIN_P pfet_01v8_lvt {w 8 l 1 nf 2} {tail drain_p tail} amp_m vdd l
    MLP_P pfet_01v8_lvt {w 4 l 0.5 nf 1} {latch_p drain_p} latch_m vdd l
    MLN_P nfet_01v8 {w 1 l 0.5 nf 1} {latch_p vss} latch_m vss l
    MR1 nfet_01v8 {w 0.84 l 0.15 nf 1} {drain_p vss} reset vss l
    MR3 nfet_01v8 {w 0.84 l 0.15 nf 1} {latch_p vss} reset vss l
}
lassign [footprint pfet_01v8 {*}$tail] wtail
set parts3 [list [list MTAIL pfet_01v8 $tail $axis {vdd tail} reset vdd l]]
lappend parts3 {*}[mirrored $axis [expr {$axis + $wtail / 2.0 + 2.0}] $right $left]
lassign [trackset [expr {[height $row3 $parts3] + 0.8}] {tail {drain_p drain_m} {latch_p latch_m} vss vdd}] upper3 y
slice $row3 $parts3 $upper3 $lower3
foreach name {MR3 MR4} side {x1 x2} {
    foreach key {vss vss3} {reach vss [dict get $lower3 $key] [get $name $side]}
}

# Preamplifier pair: one device of 18 fingers, both ends dummies, the
# inner fingers in pairs that share a drain, ordered p m m p p m m p. Gates
# of the inp fingers are joined above the fingers, those of the inm fingers
# below; each stripe meets the bus of its net across the middle.
set row4 [expr {$y + 2.5}]
set pair {w 8 l 1 nf 18}
lassign [footprint pfet_01v8_lvt {*}$pair viagt 100] wpair
device PAIR pfet_01v8_lvt [expr {$axis - $wpair / 2.0}] $row4 {*}$pair viagt 100
set order {p m m p p m m p}
set stripenets {}
set gatenets {dummy}
for {set i 0} {$i <= 18} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == 18} {
        lappend stripenets pre_tail
    } else {
        lappend stripenets amp_[lindex $order [expr {$i / 2 - 1}]]
    }
}
foreach side $order {lappend gatenets $side $side}
lappend gatenets dummy
set cy [get PAIR cy]
array set bus [list amp_p [expr {$cy + 2.4}] pre_tail $cy amp_m [expr {$cy - 2.4}]]
set stripes [get PAIR stripes]
foreach sx $stripes net $stripenets {
    via via1 $sx $bus($net)
}
foreach net {amp_p pre_tail amp_m} {
    hwire metal2 [expr {[lindex $stripes 0] - 0.2}] [expr {[lindex $stripes end] + 0.2}] $bus($net) 1.0
}
set tops {}
set bottoms {}
foreach pad [get PAIR pads] {
    lassign $pad px py
    if {$py > $cy} {lappend tops [list $px $py]} else {lappend bottoms [list $px $py]}
}
set tops [lsort -real -index 0 $tops]
set bottoms [lsort -real -index 0 $bottoms]
set ytop [lindex $tops 0 1]
set ybottom [lindex $bottoms 0 1]
foreach finger $gatenets toppad $tops bottompad $bottoms {
    switch $finger {
        p {via via1 {*}$toppad}
        m {via via1 {*}$bottompad}
        dummy {
            # dummy gate on its outer stripe, which is pre_tail as is the inner one
            lassign $toppad px py
            set sx [expr {$px < [get PAIR cx] ? [lindex $stripes 0] : [lindex $stripes end]}]
            hwire metal1 $sx $px $py 0.23
            vwire metal1 $sx [expr {$cy + 3.8}] $py 0.23
        }
    }
}
hwire metal2 0.0 [expr {[lindex $tops end 0] + 0.2}] $ytop 0.3
hwire metal2 0.0 [expr {[lindex $bottoms end 0] + 0.2}] $ybottom 0.3
label_on inp metal2 0.3 $ytop
label_on inm metal2 0.3 $ybottom

# Reference and tail mirror beside the pair, with the reference's switches
set parts4 [centred [expr {[get PAIR x2] + 2.0}] [list \
    [list MREF_OFF pfet_01v8 {w 0.42 l 0.15 nf 1} {pre_bias vdd} enable_on vdd l] \
    [list MREF pfet_01v8 {w 8 l 1 nf 2} {vdd pre_bias vdd} pre_bias vdd l] \
    [list MTAILP pfet_01v8 {w 8 l 1 nf 4} {vdd pre_tail vdd pre_tail vdd} pre_bias vdd l] \
    [list MREF_SW nfet_01v8 {w 1 l 0.15 nf 1} {ref_low vss} enable_on vss l]]]
lassign [trackset [expr {$row4 - 0.6 - 1.2}] {pre_bias enable_on}] lower4
set top4 [expr {max([height $row4 $parts4], [get PAIR y2])}]
lassign [trackset [expr {$top4 + 0.8}] {vss vdd pre_bias pre_tail ref_low}] upper4 y
slice $row4 $parts4 $upper4 $lower4
foreach x [spread PAIR 4 2.0] {
    vwire metal1 $x [get PAIR y2] [dict get $upper4 vdd] 0.23
    via via1 $x [dict get $upper4 vdd]
    reach vdd [dict get $upper4 vdd] $x
}

# Loads: ten units of 9.5 um side by side, both ends dummies, the inner
# ones p m m p p m m p, each load's four in series
set row5 [expr {$y + 1.5}]
set loadunit {l 9.5 nx 10}
lassign [footprint res_high_po_0p35 {*}$loadunit viagb 100] wload
device LOADS res_high_po_0p35 [expr {$axis - $wload / 2.0}] $row5 {*}$loadunit viagb 100
lassign [heads LOADS] low high
set lowy [lindex $low 0 1]
set highy [lindex $high 0 1]
proc head {list i} {return [lindex $list $i 0]}
# metal1 joins between neighbours, metal2 links over the units between
foreach {i j y} [list 2 3 $lowy 6 7 $lowy 4 5 $highy 7 8 $highy 8 9 $highy] {
    hwire metal1 [head $low $i] [head $low $j] [expr {$y + ($y < $row5 + 5 ? -0.6 : 0.6)}] 0.25
}
foreach {i j y} [list 1 4 $lowy 5 8 $lowy 3 6 $highy] {
    set ends [list $i $j]
    set list [expr {$y == $lowy ? $low : $high}]
    foreach k $ends {via via1 [head $list $k] $y}
    hwire metal2 [head $list $i] [head $list $j] $y 0.3
}
# dummies: both heads on the ring, which is vss
foreach i {0 9} {
    vwire metal1 [head $low $i] [get LOADS y1] [expr {$highy + 0.5}] 0.25
}
# load tops down to the pair's drain buses
foreach i {1 2} net {amp_p amp_m} {
    set x [head $high $i]
    stack $x [expr {$highy - 0.6}] metal1 metal3
    vwire metal3 $x [expr {$bus($net) - 0.3}] [expr {$highy - 0.4}] 0.4
    via via2 $x $bus($net)
}

# Reference resistor in four series units right of the loads
set rx [expr {[get PAIR x2] + 2.0}]
lassign [chain RREF res_high_po_0p35 4 $rx $row5 l 15] end1 end2
foreach end [list $end1 $end2] net {pre_bias ref_low} {
    lassign $end hx hy
    set yt [dict get $upper4 $net]
    stack $hx $hy metal1 metal3
    vwire metal3 $hx [expr {$yt - 0.2}] [expr {$hy + 0.2}] 0.4
    via via2 $hx $yt
    reach $net $yt $hx
}

# resistor rings to vss
foreach name {LOADS RREF1} {
    set x [expr {$name eq "LOADS" ? [get $name x2] - 1.0 : [get $name cx]}]
    set yr [get $name y1]
    stack $x $yr metal1 metal3
    set yt [dict get $upper4 vss]
    vwire metal3 $x [expr {$yt - 0.2}] [expr {$yr + 0.2}] 0.4
    via via2 $x $yt
    reach vss $yt $x
}

# pair's tail and drains to the mirror and the StrongARM's gates
set x [expr {[get PAIR x2] + 1.0}]
set yt [dict get $upper4 pre_tail]
vwire metal3 $x [expr {$bus(pre_tail) - 0.3}] [expr {$yt + 0.2}] 0.4
via via2 $x $bus(pre_tail)
via via2 $x $yt
reach pre_tail $yt $x
hwire metal2 [expr {[lindex $stripes end] + 0.2}] [expr {$x + 0.2}] $bus(pre_tail) 1.0
foreach net {amp_m amp_p} sign {-1 1} {
    set x [expr {$axis + $sign * 3.5}]
    set yt [dict get $lower3 $net]
    vwire metal3 $x [expr {$yt - 0.2}] [expr {$bus($net) + 0.3}] 0.4
    via via2 $x $yt
    via via2 $x $bus($net)
    reach $net $yt $x
}

jump pre_bias [expr {[get MTAILP x2] + 0.75}]

# latch nodes crossed between the halves at mirrored places
jump latch_m [expr {$axis + 1.6}]
jump latch_p [expr {$axis - 1.6}]
label_on latch_m metal2 [expr {$axis + 1.6}] [dict get $upper3 latch_m]
label_on latch_p metal2 [expr {$axis - 1.6}] [dict get $upper3 latch_p]

# Jumpers between the channels, in lanes right of the rows
set x [expr {max([get ST_P3 x2], [get OUT_P x2], [get MR4 x2], [get MREF_SW x2]) + 1.5}]
foreach net {vss vdd enable_b enable_on strobe_b strobe_buf reset q q_b} {
    jump $net $x
    set x [expr {$x + 0.8}]
}

# Pins: supplies on the left edge, inp and inm above, the control inputs
# and comp at the bottom
foreach net {vss vdd} {
    reach $net [dict get $upper1 $net] 0.2
    label_on $net metal2 0.3 [dict get $upper1 $net]
}
foreach line {enable strobe} device {EN_N1 ST_N1} {
    pin $line $line [dict get $lower1 $line] [get $device cx] 0.2
}
pin comp comp [dict get $upper2 comp] [expr {[get OUT_P x2] + 0.8}] 0.2
tracklines

gds write $out/st_comparator.gds
save $out/st_comparator
quit -noprompt
