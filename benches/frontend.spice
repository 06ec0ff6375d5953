* The analog top with its test pins held idle
.include ../spice/tia_afe.spice
.include idle_pins.spice
xafe vdd 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp tia_afe
