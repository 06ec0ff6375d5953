* Stage A: AC-coupled degenerated common-source stage
.subckt tia_stage_a vdd vss b a pbias

* coupling, corner near 160 kHz with the 500 kOhm bias resistor
XCC b gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRB bias gate vss sky130_fd_pr__res_high_po_0p35 l=500

* gate bias replica at 1/18 of the stage current, at the stage's density
XMREF1 bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREF2 bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREP bias bias rsource vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRREP rsource vss vss sky130_fd_pr__res_high_po_1p41 l=87.7

* stage, 0.4 mA in an isolated p-well so that RS alone sets A'
* It runs at the 2 uA/um of the bias reference's device, whose gm is held at a
* fixed multiple of 1/R, so gm RS and with it A' hold over the corners.
XMA a gate source source sky130_fd_pr__nfet_01v8_lvt w=180 l=0.3 nf=18 ad=27 as=29.7 pd=36 ps=54

* A' = RL/RS = 1 from two equal poly units, so the ratio tracks
* RS is about five times 1/gm, so that gm's spread moves A' by a few percent only.
XRS source vss vss sky130_fd_pr__res_high_po_1p41 l=3.74
XRL a vdd vss sky130_fd_pr__res_high_po_1p41 l=3.74

* sets the stage pole near 150 MHz, so Ga has rolled off where the photodiode hides behind its 100 Ohm
XCA a vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends tia_stage_a
