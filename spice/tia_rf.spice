* Feedback resistor
.subckt tia_rf out in vss
* about 10.7 kOhm, so Z0 is near 10 kOhm at tt
XRF out in vss sky130_fd_pr__res_high_po_0p35 l=9.8
.ends tia_rf
