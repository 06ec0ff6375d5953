* Analog top of the TIA front end

* The core's gate is a pin of its own, joined to in one level up, so that the
* stability bench can cut the loop there on the flat extracted netlist too.
* The core's a, b and x and the sampler's far plates are nets of this level,
* labelled in the layout, so that a bench probes them by one name in the
* schematic and in the extraction. The ambient-light loop is cut the same way,
* between the integrator's held output and the source's gate, and its source
* reaches in through a pin of its own, so that a bench can meter it.
.subckt tia_afe vdd vss in gate out iref thr_com thr_lo thr_hi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp dc_en test_en in_dcc dcc_hold dcc_gate
XCORE vdd vss in gate out cf0 cf1 cf2 cf3 pbias nbias ncas a b x tia_core
XBIAS vdd vss pbias nbias ncas tia_bias
XINJECT vdd vss iref in inject st_inject
XSAMPLER vdd vss out thr_com thr_lo thr_hi sample inject sel_lo sel_hi inp inm far_out far_thr st_sampler
XCOMP vdd vss inp inm strobe inject comp st_comparator
XDCC vdd vss in_dcc out pbias nbias dc_en test_en dcc_hold dcc_gate tia_dcc
.ends tia_afe
