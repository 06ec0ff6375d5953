* Stage B: cascoded common-source input with poly load and bleed
.subckt tia_stage_b vdd vss gate b pbias ncas

* input, 100 fingers of 10 um at about 2 uA/um, for a low Vgs and node b
XMIN x gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 ad=150 as=153 pd=60 ps=80

* cascode at the same finger, keeps (1 + B) Cgd off the input
XMCAS b ncas x vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=100 ad=150 as=153 pd=60 ps=80

* bleed, 100 units of the pbias mirror (1 mA at tt)
* It feeds the cascode's source, not node b, so that it needs no headroom
* when the self-test step lifts b toward the supply.
XMBLEED x pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=100 ad=30 as=31 pd=60 ps=64

* load, about 700 Ohm, for B near 21 at tt
XRL vdd b vss sky130_fd_pr__res_high_po_5p73 l=10.7
.ends tia_stage_b
