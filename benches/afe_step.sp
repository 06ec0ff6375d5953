tia_afe testbench: self-test step at out with inject low and high, code 8
.options num_threads=1
.param cf0=0 cf1=0 cf2=0 cf3=1
.include benches/fixture.spice

* self-test pins held low through 1 kOhm but for inject, which a DC sweep of
* level takes from 0 to vdd through 1 kOhm
vidle idle 0 0
rsample idle sample 1k
rsellow idle sellow 1k
rselhigh idle selhigh 1k
rstrobe idle strobe 1k
rdcen idle dc_en 1k
rtesten idle test_en 1k
ccomp comp 0 5f
vlevel level 0 0
binject injectsrc 0 v = v(level) * v(vdd)
rinject injectsrc inject 1k

xafe vdd 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp dc_en test_en in dcc_gate dcc_gate tia_afe

.control
save v(out)
dc vlevel 0 1 1
let dark = v(out)[0]
let lit = v(out)[1]
let step_mv = 1e3 * (lit - dark)
echo "dark_v = $&dark"
echo "step_mv = $&step_mv"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
