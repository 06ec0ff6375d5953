* Analog top of the TIA front end
.include tia_core.spice

* The blocks with the core's gate still apart from the input, so that the
* stability bench can cut the loop there.
.subckt tia_frontend vdd vss in gate out iref thr_com thr_lo thr_hi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp
XCORE vdd vss in gate out cf0 cf1 cf2 cf3 pbias nbias ncas tia_core
XBIAS vdd vss pbias nbias ncas tia_bias
XINJECT vdd vss iref in inject st_inject
XSAMPLER vdd vss out thr_com thr_lo thr_hi sample inject sel_lo sel_hi inp inm st_sampler
XCOMP vdd vss inp inm strobe inject comp st_comparator
.ends tia_frontend

.subckt tia_afe vdd vss in out iref thr_com thr_lo thr_hi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp
XFRONT vdd vss in in out iref thr_com thr_lo thr_hi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp tia_frontend
.ends tia_afe
