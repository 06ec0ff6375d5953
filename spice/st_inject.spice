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
XRb iref gate vss sky130_fd_pr__res_high_po_0p35 l=30

* input branch
* W/L 10 keeps Vdsat near 0.1 V for the 0.45 V compliance, the 160 um2 area is for matching
XMin  drain_in gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* W/L 8 keeps Vdsat near 0.1 V with little drain capacitance at steer
XMcin gate iref drain_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output branch, three units of the input branch
XMout1 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMout2 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMout3 drain_out gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcout1 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcout2 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcout3 steer iref drain_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering pair
* W = 2 keeps the drop at 30 uA small against the compliance and adds under 2 fF at in when off
XMsw_in   in  inject_on steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw_dump vdd inject_b  steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends st_inject
