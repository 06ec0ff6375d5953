* tia_dcc: ambient-light cancellation, an integrator on out - in driving a PMOS source into in

.subckt tia_dcc vdd vss in out pbias nbias dc_en test_en hold gate

* Source into in
* Rs is about 3.1 kOhm (3.5 kOhm at ss_cold), as much as the headroom from vdd
* to in allows at 220 uA and 1.7 V, because its noise current enters the input
* unfiltered. W=120 reaches about 235 uA at ss_cold with the gate at the
* integrator's lowest level. L=1 rather than 0.5 cuts the leakage at Vsg=0 and
* ff_hot about sevenfold (tens of nA), which in carries with the block
* disabled. The body sits on the source, so that the drop across Rs does not
* raise the threshold.
XRS vdd srcdeg vss sky130_fd_pr__res_high_po_2p85 l=26
XMS in gate srcdeg srcdeg sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=18.85 as=20.3 pd=81.1 ps=88.4

* Sense resistors and switches
* 60 kOhm at in costs about 1% of Z0 and 3 nA of noise, and 20 kOhm at out
* keeps the sum's noise down. The capacitors, about 1.9 pF each, ground the
* pair's gates above 1 MHz, so that no path across Rf is left through the pair.
* The switches are open while the integrator is disabled or held, so that in
* and out carry only their off capacitance, and the pair's gates, kicked when
* the tail turns off, do not reach in during the self-test.
XRIa in ri1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRIb ri1 ri2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRIc ri2 ri3 vss sky130_fd_pr__res_high_po_0p35 l=20
XSWI ri3 run sensein vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRO out ro1 vss sky130_fd_pr__res_high_po_0p35 l=20
XSWO ro1 run senseout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSI vss sensein vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XCSO vss senseout vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Integrator pair
* The tail is about 1.9 uA at tt, a fifth of a bias unit, for about 20 mV/us
* on the hold capacitor. Each side runs near 1 uA at W/L=2 (gm about 10 uS),
* large for its flicker noise, with its body on the common source.
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTS common runb tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 din sensein common common sky130_fd_pr__pfet_01v8_lvt w=20 l=10 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XM2 dout senseout common common sky130_fd_pr__pfet_01v8_lvt w=20 l=10 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8

* Mirrors to the integrating node
* Their noise current reaches the hold capacitor whatever the pair's gm, so
* they run at a high Vdsat and each is two devices of L=20 in series for its
* flicker noise.
XN1a din din n1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1b n1 din vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4a integ din n4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4b n4 din vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2a dout dout n2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2b n2 dout vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3a pmir dout n3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3b n3 dout vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS side at a Vdsat near 0.1 V, so that the gate can rise close to vdd and
* turn the source off in the dark
XP3 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=42.9 ps=85.8
XP4 integ pmir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=42.9 ps=85.8

* Hold switch, small so that its charge moves the gate by microvolts
XTN integ run hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP integ runb hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold capacitor on vdd
* About 120 pF. It sets the loop's corner (about 35 kHz at 200 uA) and the
* integrator's noise, which falls as its square root. It stays inverted up to
* about 1.1 V and falls to about a third near vdd - 0.3 V, where the source
* carries only its last microamps.
XCH vdd hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=20 nf=40 ad=116 as=116 pd=1620 ps=1620

* Park the source off
XPUH hold enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUG gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias detector
* nbias sits at vss until the reference runs, and the long pull-up then wins.
XBDN biasdown nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDP biasdown vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN biasup biasdown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIP biasup biasdown vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Pin buffers
XDIN1 dcb dc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDIP1 dcb dc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDIN2 dcbuf dcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDIP2 dcbuf dcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTIN1 teb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIP1 teb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* enable = dc_en and bias up
XENN1 enableb dcbuf enn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENN2 enn biasup vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENP1 enableb dcbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENP2 enableb biasup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENIN enable enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENIP enable enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* run = enable and not test_en
XRUN1 runb enable runn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRUN2 runn teb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRUP1 runb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRUP2 runb teb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRUIN run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRUIP run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends tia_dcc
