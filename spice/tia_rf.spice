* Feedback resistor
.subckt tia_rf out in vss
* four equal units of wide poly, about 10.3 kOhm in all
* The 2.85 um width keeps the poly's width offset, which follows the transistor
* corner, out of the transimpedance. The units are drawn as one serpentine.
XRF0 out rf1 vss sky130_fd_pr__res_high_po_2p85 l=21.37
XRF1 rf1 rf2 vss sky130_fd_pr__res_high_po_2p85 l=21.37
XRF2 rf2 rf3 vss sky130_fd_pr__res_high_po_2p85 l=21.37
XRF3 rf3 in vss sky130_fd_pr__res_high_po_2p85 l=21.37
.ends tia_rf
