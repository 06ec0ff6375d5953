* Self-test comparator: preamplifier, StrongARM latch with a pfet input pair and an SR latch holding the decision

.subckt st_comparator vdd vss inp inm strobe enable comp

* enable buffer
XMen1 enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMep1 enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen2 enable_on enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMep2 enable_on enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preamplifier bias, about 10 uA in the reference while enabled
XMref pre_bias pre_bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 60 um in four series units, to fit the row's height
XRref1 pre_bias ref_mid1 vss sky130_fd_pr__res_high_po_0p35 l=15
XRref2 ref_mid1 ref_mid2 vss sky130_fd_pr__res_high_po_0p35 l=15
XRref3 ref_mid2 ref_mid3 vss sky130_fd_pr__res_high_po_0p35 l=15
XRref4 ref_mid3 ref_low vss sky130_fd_pr__res_high_po_0p35 l=15
XMref_sw ref_low enable_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_off pre_bias enable_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier, on while enable is high
* It keeps the latch's kickback off the sampling capacitors. Their far plates see
* unequal source impedances during a decision, so a common kick on the inputs
* becomes an edge error of tens of millivolts.
* twice the reference, W/L = 32 stays saturated with 0.27 V across it at ss_cold
XMpre_tail pre_tail pre_bias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* WL = 64 um2 holds the pair's Vth mismatch near 1.9 mV sigma
* each side as eight w=8 fingers, interleaved in pairs about one centroid
XMpre_p1 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_p2 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_p3 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_p4 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_p5 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_p6 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_p7 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_p8 amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m1 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m2 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m3 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m4 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m5 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m6 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m7 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_m8 amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 36 kOhm, outputs near 0.4 V and a gain of 5 to 6
* each load as four 9.5 um units in series, interleaved with the other load's
XRload_p1 amp_p load_p1 vss sky130_fd_pr__res_high_po_0p35 l=9.5
XRload_p2 load_p1 load_p2 vss sky130_fd_pr__res_high_po_0p35 l=9.5
XRload_p3 load_p2 load_p3 vss sky130_fd_pr__res_high_po_0p35 l=9.5
XRload_p4 load_p3 vss vss sky130_fd_pr__res_high_po_0p35 l=9.5
XRload_m1 amp_m load_m1 vss sky130_fd_pr__res_high_po_0p35 l=9.5
XRload_m2 load_m1 load_m2 vss sky130_fd_pr__res_high_po_0p35 l=9.5
XRload_m3 load_m2 load_m3 vss sky130_fd_pr__res_high_po_0p35 l=9.5
XRload_m4 load_m3 vss vss sky130_fd_pr__res_high_po_0p35 l=9.5

* strobe buffer
* tapered so the strobe pin sees a minimum gate, reset drives the tail and four reset switches
XMsn1 strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp1 strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsn2 strobe_buf strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp2 strobe_buf strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn3 reset strobe_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp3 reset strobe_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, on while strobe is high
XMtail tail reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch input pair, crossed because the preamplifier inverts
* WL = 16 um2, its offset is divided by the preamplifier's gain
XMin_p drain_p amp_m tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMin_m drain_m amp_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cross-coupled latch, latch_m rises when inp > inm
XMlp_p latch_p latch_m drain_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlp_m latch_m latch_p drain_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln_p latch_p latch_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln_m latch_m latch_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss while strobe is low
* small, each has the whole 50 ns low phase
XMr1 drain_p reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr2 drain_m reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr3 latch_p reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr4 latch_m reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR SR latch, set by latch_m and reset by latch_p, holds while both are low
* minimum gates with their pfet stacks doubled
XMq_n1 q latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_p1 q_stack latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_p2 q q_b q_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqb_n1 q_b latch_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqb_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqb_p1 qb_stack latch_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqb_p2 q_b q qb_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer, about the drive of a standard inv_2
XMon comp q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMop comp q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends st_comparator
