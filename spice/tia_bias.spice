* tia_bias: constant-gm reference and RC-filtered gate lines for the TIA

.subckt tia_bias vdd vss pbias nbias ncas

* PMOS mirror, four bleed units a side at 10 uA each
XP1a ctop pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1b ctop pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1c ctop pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1d ctop pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2c pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2d pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference diode, a copy of stage B's input at its density
* Stage B's gm follows this device only while both are the same device at the
* same density, so it is 1/50 of stage B's width for 1/50 of its current.
* XNC1 is a diode too, and sets the level that holds XN2's drain at XN1's. It is
* wide for a low Vgs, to leave XP1 more source-drain voltage at 1.7 V and -20 C.
XNC1 ctop ctop ngate vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=16 ad=19.2 as=20.5 pd=42 ps=58
XN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17

* Degenerated side, K = 8, about 80 mV across XRS
* The short device's threshold moves with its drain voltage, so XNC2 holds
* XN2's drain near XN1's.
XNC2 pgate ctop ndrain vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=16 ad=19.2 as=20.5 pd=42 ps=58
* XN2 is drawn as eight units of XN1's size, four either side of it
XN2a ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XN2b ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XN2c ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XN2d ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XN2e ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XN2f ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XN2g ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XN2h ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.18 nf=2 ad=2.4 as=3.04 pd=9 ps=17

* Gm resistor, three units of stage B's load, so that B = gm RL tracks
XRSa nsrc rs1 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRSb rs1 rs2 vss sky130_fd_pr__res_high_po_5p73 l=10.7
XRSc rs2 vss vss sky130_fd_pr__res_high_po_5p73 l=10.7

* nbias diode, two sink units at 10 uA each
XP4a nmirror pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4b nmirror pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3a nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3b nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up
* While ngate is low, XPK pulls kick high and XNS draws current from pgate into ngate.
* Once the core runs, XNK holds kick near vss and XNS is off. XNK is low-Vt
* because ngate sits at the low Vgs of the reference diode.
* XPK is long so that its 0.4 to 0.8 uA is all the start-up draws afterwards. L=19 keeps
* it out of the W=0.42, L >= 20 bin, whose ss parameters give a negative pclm.
* XNS is minimum width because it only has to tip the loop out of the zero state.
XPK kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNK kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cascode gate replica
* Two bleed units run XNC at the cascode's density of about 1.2 uA/um (stage B's
* cascode carries only RL's current, about 1 mA in W=800). Its source sits on XRC
* (about 19 kOhm, 0.37 V at tt) for the cascode's body effect, and that drop is
* what the input transistor keeps as its drain-source voltage.
XP3a rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3b rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC rep rep repsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=2 ad=2.4 as=3.04 pd=9 ps=17
XRC repsrc vss vss sky130_fd_pr__res_high_po_0p35 l=18

* Gate line filters
* About 100 kOhm and 6 pF each, for a corner near 300 kHz or below with the TIA's gate load.
* Each is drawn as five resistor units in series and four MIM units, since the
* kit's MIM is at most 30 um a side.
* The pbias capacitor goes to vdd to hold the mirror's source-gate voltage.
XRFPa pgate pbias1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFPb pbias1 pbias2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFPc pbias2 pbias3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFPd pbias3 pbias4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFPe pbias4 pbias vss sky130_fd_pr__res_high_po_0p35 l=20
XCFPa pbias vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFPb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFPc pbias vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFPd pbias vdd sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XRFNa nmirror nbias1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFNb nbias1 nbias2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFNc nbias2 nbias3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFNd nbias3 nbias4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFNe nbias4 nbias vss sky130_fd_pr__res_high_po_0p35 l=20
XCFNa nbias vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFNb nbias vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFNc nbias vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFNd nbias vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XRFCa rep ncas1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFCb ncas1 ncas2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFCc ncas2 ncas3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFCd ncas3 ncas4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRFCe ncas4 ncas vss sky130_fd_pr__res_high_po_0p35 l=20
XCFCa ncas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFCb ncas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFCc ncas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCFCd ncas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

.ends tia_bias
