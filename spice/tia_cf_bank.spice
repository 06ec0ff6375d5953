* Binary Cf bank: top plates to the input, bottom plates switched to node a
.subckt tia_cf_bank vdd vss top a cf0 cf1 cf2 cf3

* fixed part, 4 units of 2 um x 2 um (about 9 fF each)
XCF0 top a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCF1 top a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCF2 top a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCF3 top a sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Each bit is a transmission gate from node a to its bottom plates, driven by
* two minimum inverters, with a minimum nfet that grounds the plates while the
* bit is off so that an off bit adds a fixed capacitance at the input rather
* than a floating one.
* The gate is sized with the bit, 0.5 um of nfet and 1 um of pfet a unit, so
* every bit has the same RC. The 1-unit gate is 2.6 to 8.9 kOhm for a from 0.5
* to 1.3 V at tt, so its pole with the 9 fF unit sits above 1.9 GHz, far above
* stage A's own pole, and the off gates add little junction capacitance at a.
* The pfet is at its least length of 0.35 um, and the inverters drive only the
* bit's gates and need no more than minimum size.

* bit 0, 1 unit
XI0N cfb0 cf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0P cfb0 cf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJ0N on0 cfb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJ0P on0 cfb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN0 a on0 bottom0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP0 a cfb0 bottom0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG0 bottom0 cfb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0U0 top bottom0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 1, 2 units
XI1N cfb1 cf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P cfb1 cf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJ1N on1 cfb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJ1P on1 cfb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN1 a on1 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 a cfb1 bottom1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG1 bottom1 cfb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1U0 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1U1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 2, 4 units
XI2N cfb2 cf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P cfb2 cf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJ2N on2 cfb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJ2P on2 cfb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN2 a on2 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 a cfb2 bottom2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG2 bottom2 cfb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2U0 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2U1 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2U2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2U3 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 3, 8 units
XI3N cfb3 cf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P cfb3 cf3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJ3N on3 cfb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJ3P on3 cfb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN3 a on3 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP3 a cfb3 bottom3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XSG3 bottom3 cfb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3U0 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3U1 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3U2 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3U3 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3U4 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3U5 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3U6 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3U7 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends tia_cf_bank
