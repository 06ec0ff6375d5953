* Stage B: cascoded common-source input with poly load and bleed
.subckt tia_stage_b vdd vss gate b x pbias ncas

* input, 80 fingers of 10 um at about 2.5 uA/um, for a low Vgs and node b
* L = 0.18 rather than 0.15 cuts the signal current lost in its own output
* conductance from 23% to 13% at the fast, hot corners, at the same gate area.
XMIN x gate vss vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.18 nf=80 ad=120 as=123 pd=48 ps=68

* cascode, keeps (1 + B) Cgd off the input
* L = 0.3 for its output resistance, because it carries only RL's 1 mA.
XMCAS b ncas x vss sky130_fd_pr__nfet_01v8_lvt w=800 l=0.3 nf=80 ad=120 as=123 pd=48 ps=68

* bleed, 200 units of the pbias mirror (2 mA at tt), all of the input's current
* It feeds the cascode's source, not node b, so that it needs no headroom
* when the self-test step lifts b toward the supply.
XMBLEED x pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=200 ad=60 as=61 pd=120 ps=124

* load, about 700 Ohm
XRL vdd b vss sky130_fd_pr__res_high_po_5p73 l=10.7

* RL current return
* XMRET sinks a copy of RL's current from x, so that the input carries the bleed
* alone and runs at the bias reference's density. Without it about half of the
* input's current would come through RL, a share that follows the supply and both
* threshold drops.
* The copy comes from 20 units of RL whose low end XMCP holds at b's level.
* Both gate lines are filtered (about 200 and 100 kHz), so that the copy returns
* RL's current only well below the signal band and its noise stays out of x.

* level shift from b, 10 uA
XMSP sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSS level sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLS b level level vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLV level level_f vss sky130_fd_pr__res_high_po_0p35 l=500
XCLV level_f vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica of RL and the copy mirror, 1:20
XMCP rep level_f copy vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=6 as=6.6 pd=12 ps=16
XMCD copy copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.4 as=2.9 pd=5 ps=11
XRCF copy copy_f vss sky130_fd_pr__res_high_po_0p35 l=500
XCCF copy_f vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMRET x copy_f vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=48 as=49.6 pd=96 ps=112

* 20 units of RL in series
XRR0 vdd r1 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR1 r1 r2 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR2 r2 r3 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR3 r3 r4 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR4 r4 r5 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR5 r5 r6 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR6 r6 r7 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR7 r7 r8 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR8 r8 r9 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR9 r9 r10 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR10 r10 r11 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR11 r11 r12 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR12 r12 r13 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR13 r13 r14 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR14 r14 r15 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR15 r15 r16 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR16 r16 r17 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR17 r17 r18 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR18 r18 r19 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRR19 r19 rep vss sky130_fd_pr__res_high_po_5p73 l=10.7
.ends tia_stage_b
