* Stage A: AC-coupled degenerated common-source stage
.subckt tia_stage_a vdd vss b a pbias

* coupling, corner near 160 kHz with the 500 kOhm bias resistor
XCC b gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRB bias gate vss sky130_fd_pr__res_high_po_0p35 l=500

* gate bias replica at 1/25 of the stage current
XMREF1 bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREF2 bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREP bias bias rsource vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRREP rsource vss vss sky130_fd_pr__res_high_po_0p35 l=16.6

* stage, 0.5 mA at 10 uA/um, in an isolated p-well so that RS alone sets A'
XMA a gate source source sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.5 as=9 pd=6 ps=16

* A' = RL/RS = 2 from one 700 Ohm poly unit, so the ratio tracks
XRS source vss vss sky130_fd_pr__res_high_po_1p41 l=1.87
XRL1 vdd mid vss sky130_fd_pr__res_high_po_1p41 l=1.87
XRL2 mid a vss sky130_fd_pr__res_high_po_1p41 l=1.87

* sets the stage pole near 150 MHz, so Ga has rolled off where the photodiode hides behind its 100 Ohm
XCA a vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends tia_stage_a
