* The analog top with its test pins held idle
* tia_afe is not included here, because a command bench takes it from
* signoff's netlist, where a schematic copy would clash with the extracted one.
.include idle_pins.spice
xafe vdd 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp dc_en test_en in dcc_gate dcc_gate tia_afe
