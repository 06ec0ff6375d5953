* tia_bias: constant-gm reference and RC-filtered gate lines for the TIA

.subckt tia_bias vdd vss pbias nbias ncas

* PMOS mirror, two bleed units a side at 10 uA each
XP1a pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1b pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drain balance
* XRX (about 17 kOhm) drops about 0.34 V at 20 uA, so XP1 sits near the source-drain
* voltage of the XP2 diode. Without it the two sides differ by about 9% at tt.
XRX pdrain ngate vss sky130_fd_pr__res_high_po_0p35 l=16

* Reference diode, two sink units at 10 uA each
XN1a ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1b ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Degenerated side, K = 4 for about 77 mV across XRS
XN2a pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2b pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2c pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2d pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2e pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2f pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2g pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2h pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gm resistor, about 3.8 kOhm for 20 uA
XRS nsrc vss vss sky130_fd_pr__res_high_po_0p69 l=7

* Start-up
* While ngate is low, XPK pulls kick high and XNS draws current from pgate into ngate.
* Once the core runs, the unit sink XNK holds kick near vss and XNS is off.
* XPK is long so that its 0.4 to 0.8 uA is all the start-up draws afterwards. L=19 keeps
* it out of the W=0.42, L >= 20 bin, whose ss parameters give a negative pclm.
* XNS is minimum width because it only has to tip the loop out of the zero state.
XPK kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNK kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cascode gate replica
* Two bleed units run XNC at the 10 uA/um of the W=300 cascode. Its source sits on
* XRC (about 14 kOhm, 0.29 V at tt) for the cascode's body effect, and that drop is
* what the input transistor keeps as its drain-source voltage.
XP3a rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3b rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC rep rep repsrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC repsrc vss vss sky130_fd_pr__res_high_po_0p35 l=13

* Gate line filters
* About 100 kOhm and 6 pF each, for a corner near 300 kHz or below with the TIA's gate load.
* The pbias capacitor goes to vdd to hold the mirror's source-gate voltage.
XRFP pgate pbias vss sky130_fd_pr__res_high_po_0p35 l=100
XCFP pbias vdd sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XRFN ngate nbias vss sky130_fd_pr__res_high_po_0p35 l=100
XCFN nbias vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XRFC rep ncas vss sky130_fd_pr__res_high_po_0p35 l=100
XCFC ncas vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.ends tia_bias
