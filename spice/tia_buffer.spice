* Source-follower buffer in an isolated p-well
.subckt tia_buffer vdd vss b out nbias

* follower, body on its source in an isolated p-well, long and at about 1 uA/um
* for a low Vgs. It is split in two because the model's bins end at 1010 um.
XMSF1 vdd b out out sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=30 ad=90 as=93 pd=18 ps=58
XMSF2 vdd b out out sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 nf=30 ad=90 as=93 pd=18 ps=58

* sink, 120 units of the nbias mirror (1.2 mA at tt)
XMSINK out nbias vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=120 ad=36 as=37 pd=72 ps=76
.ends tia_buffer
