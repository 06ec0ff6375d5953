* Capacitance-relieved TIA core
* a, b and x are brought out so that the analog top can label and probe them
.subckt tia_core vdd vss in gate out cf0 cf1 cf2 cf3 pbias nbias ncas a b x
XB vdd vss gate b x pbias ncas tia_stage_b
XBUF vdd vss b out nbias tia_buffer
XRF out in vss tia_rf
XA vdd vss b a pbias tia_stage_a
XBANK vdd vss in a cf0 cf1 cf2 cf3 tia_cf_bank

.ends tia_core
