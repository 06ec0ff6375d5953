Ambient-light block: the source's reach with its gate at the integrator's lowest level
.options num_threads=1
.include spice/tia_bias.spice
.include spice/tia_dcc.spice

* in at its highest dark level over the corners (ss_cold), where the source
* has the least headroom
.param dark = 0.67
.csparam dark = {dark}
.csparam lifted = {dark + 0.2}

vdd vdd 0 {vdd}
vdcc vdd dccsup 0
xbias vdd 0 pbias nbias ncas tia_bias
xdcc dccsup 0 in out pbias nbias dc_en test_en hold gate tia_dcc

* out at in's level, or lifted to drive the integrator low
vin in 0 {dark}
vout out 0 {dark}
vdcen dc_en 0 {vdd}
vten test_en 0 0
vgate gate 0 {vdd}
chold hold 0 1p

.control
save v(hold) i(vin) i(vdcc)

* Lowest level of the integrator's output, with out 0.2 V above in
alter vout dc = $&lifted
op
let lowest = v(hold)
echo "integrator's lowest level $&lowest V"

* Source's current into in with its gate there and out back at in's level
alter vout dc = $&dark
alter vgate dc = $&lowest
op
let reach_ua = i(vin) * 1e6
let supply_ua = i(vdcc) * 1e6
let own_ua = supply_ua - reach_ua
echo "reach_ua = $&reach_ua"
echo "supply_ua = $&supply_ua"
echo "own_ua = $&own_ua"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
