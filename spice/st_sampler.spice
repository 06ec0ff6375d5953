* Self-test sampler: dark output and threshold on two MIM capacitors, comparator side reset to thr_com

.subckt st_sampler vdd vss out thr_com thr_lo thr_hi sample inject sel_lo sel_hi inp inm far_out far_thr

* control buffers
* minimum inverters, each drives at most a few small switch gates
XMsample_n1 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsample_p1 sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsample_n2 sample_on sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsample_p2 sample_on sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinject_n1 inject_b inject vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinject_p1 inject_b inject vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinject_n2 inject_on inject_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinject_p2 inject_on inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_lo_n1 sel_lo_b sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel_lo_p1 sel_lo_b sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_lo_n2 sel_lo_on sel_lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel_lo_p2 sel_lo_on sel_lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_hi_n1 sel_hi_b sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel_hi_p1 sel_hi_b sel_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel_hi_n2 sel_hi_on sel_hi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel_hi_p2 sel_hi_on sel_hi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* out connected while sample or inject is high
* the NOR and inverter delay the opening of the out switch past the reset switches,
* so the charge on inp is fixed while C1 still sees out
* minimum NOR with its pfet stack doubled
XMconnect_n1 connect_b sample_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMconnect_n2 connect_b inject_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMconnect_p1 connect_stack sample_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMconnect_p2 connect_b inject_on connect_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMconnect_n3 connect connect_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMconnect_p3 connect connect_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* far plate of C2 on thr_com unless a threshold is selected
* minimum NOR with its pfet stack doubled
XMcom_n1 com sel_lo_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcom_n2 com sel_hi_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcom_p1 com_stack sel_lo_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMcom_p2 com sel_hi_on com_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMcom_n3 com_b com vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcom_p3 com_b com vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* out switch
* low-Vt transmission gates throughout, because out reaches 1 V and thr_hi 0.79 V at a 1.7 V supply
* W = 1 settles C1 in a few ns and leaves about 1 fF on out when open
XMout_n out connect far_out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_p out connect_b far_out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold switches
* near minimum, the thresholds come through 1 kOhm and have a cycle to settle
XMcom_n thr_com com far_thr vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcom_p thr_com com_b far_thr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlo_n thr_lo sel_lo_on far_thr vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlo_p thr_lo sel_lo_b far_thr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhi_n thr_hi sel_hi_on far_thr vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhi_p thr_hi sel_hi_b far_thr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* comparator side reset
* minimum, identical on inp and inm so that their charge injection cancels
XMreset_p_n thr_com sample_on inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset_p_p thr_com sample_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset_m_n thr_com sample_on inm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset_m_p thr_com sample_b inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling capacitors, top plate on the comparator side
* 100 um2 each, about 200 fF, as four 5 um units so that C1 and C2 share one centroid in the array
XC1a inp far_out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1b inp far_out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1c inp far_out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1d inp far_out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2a inm far_thr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2b inm far_thr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2c inm far_thr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2d inm far_thr sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends st_sampler
