* Extracted cell for the coupling reader: in-a 0.4 fF in two pieces,
* in-b 1.5 fF, gate-b none
.subckt core vdd vss in gate out
X0 b gate x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
C0 in a 0.25f
C1 a in 1.5e-16
C2 b in
+ 1.5f
C3 in vss 60f
C4 out vss 20.0f
.ends
.subckt other in a
C0 in a 1p
.ends
