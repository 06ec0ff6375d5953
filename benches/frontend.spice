* The analog top with its test pins held idle
.include ../spice/tia_afe.spice
vidle idle 0 0
ridle1 idle sample 1k
ridle2 idle inject 1k
ridle3 idle sellow 1k
ridle4 idle selhigh 1k
ridle5 idle strobe 1k
xafe vdd 0 in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp tia_afe
ccomp comp 0 5f
