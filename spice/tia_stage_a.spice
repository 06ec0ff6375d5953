* Stage A: AC-coupled degenerated common-source stage
.subckt tia_stage_a vdd vss b a pbias

* coupling, corner near 160 kHz with the 500 kOhm bias resistor
XCC b gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRB bias gate vss sky130_fd_pr__res_high_po_0p35 l=500

* gate bias replica, XRREP is about 18 RS for 1/20 of the stage current
* Its body is on its own source, as the stage's is, so that it copies the stage's Vgs.
XMREF1 bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREF2 bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREP bias bias rsource rsource sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRREP rsource vss vss sky130_fd_pr__res_high_po_1p41 l=87.7

* stage, 0.4 mA in an isolated p-well so that RS alone sets A'
* About 2 uA/um, near the bias reference's density, so that gm follows 1/R.
* L = 0.3 because at 0.15 its output conductance cost A' up to 20% at the fast corners.
XMA a gate source source sky130_fd_pr__nfet_01v8_lvt w=180 l=0.3 nf=18 ad=27 as=29.7 pd=36 ps=54

* RL/RS = 1 from two equal poly units, so the ratio tracks
* This holds Ga near 20 (A' about 0.8 with the coupling), which lets the bank's
* 2 um units keep the top code below r = 0.6. RS is about eight times 1/gm, so
* gm's spread moves A' by a few percent only.
XRS source vss vss sky130_fd_pr__res_high_po_1p41 l=3.74
XRL a vdd vss sky130_fd_pr__res_high_po_1p41 l=3.74

* sets the stage pole near 150 MHz, so Ga has rolled off where the photodiode hides behind its 100 Ohm
XCA a vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends tia_stage_a
