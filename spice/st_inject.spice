* Self-test current injector: 1:3 nfet mirror from iref with a wide-swing cascode and steering

.subckt st_inject vdd vss iref in inject

* inject buffer
* minimum inverters, the load is one switch gate each
XMbn1 inject_b inject vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp1 inject_b inject vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn2 inject_on inject_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp2 inject_on inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cascode bias
* iref across Rb (30 kOhm) holds the mirror drains at 0.16 to 0.2 V, so in can go down to 0.4 V
* Rb is drawn as four units, no taller than the mirror beside them
XRba iref rb1 vss sky130_fd_pr__res_high_po_0p35 l=7.5
XRbb rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=7.5
XRbc rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=7.5
XRbd rb3 gate vss sky130_fd_pr__res_high_po_0p35 l=7.5

* input branch
* W/L 10 keeps Vdsat near 0.1 V for the 0.45 V compliance, the 160 um2 area is for matching.
* Each branch is drawn as fingers of 10 um, the input's four at the centre of the
* output's twelve, and each cascode as fingers of 2 um, so every finger is listed.
XMin1 drain_in gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin2 drain_in gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin3 drain_in gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin4 drain_in gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 8 keeps Vdsat near 0.1 V with little drain capacitance at steer
XMcin1 gate iref drain_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcin2 gate iref drain_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output branch, three units of the input branch
XMout1 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout2 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout3 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout4 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout5 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout6 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout7 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout8 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout9 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout10 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout11 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout12 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcout1 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcout2 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcout3 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcout4 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcout5 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcout6 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering pair
* W = 2 keeps the drop at 30 uA small against the compliance and adds under 2 fF at in when off
XMsw_in   in  inject_on steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw_dump vdd inject_b  steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends st_inject
