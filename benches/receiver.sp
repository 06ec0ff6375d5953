TIA supply rejection, linear range and overload recovery at one Cf code
.options num_threads=1
.csparam supply = {vdd}

* The Cf code comes from the run as one number (--at code=N), because the
* deck's own .param would override it. make characterise passes each corner's
* trimmed code.
.param cf0={code - 2 * floor(code / 2)}
.param cf1={floor(code / 2) - 2 * floor(code / 4)}
.param cf2={floor(code / 4) - 2 * floor(code / 8)}
.param cf3={floor(code / 8)}

.include benches/fixture.spice
.include spice/tia_afe.spice
.include benches/frontend.spice

* The pulse acts in the transient only, for the overload.
iph photo 0 dc 0 ac 0 pulse(0 500u 100n 1n 1n 200n 2u 1)

.control
* transimpedance and supply gain, in one sweep each
alter iph acmag = 1
ac dec 40 1e5 1e9
let zt = vm(out)
meas ac zmid find zt at=1e6
let ztdb = db(zt)
set response = $curplot

alter iph acmag = 0
alter vdd acmag = 1
ac dec 40 1e5 1e9
let supplygain = vm(out)

* Supply gain at out, and the same referred to the input as a photocurrent
* per volt of supply (nA/mV is uA/V).
foreach freq 1e6 10e6 35e6 100e6
  let psr = 0
  meas ac psr find supplygain at=$freq
  let zat = 0
  meas ac zat find {$response}.zt at=$freq
  let psrdb = db(psr)
  let referred = 1e6 * psr / zat
  let mhz = $freq / 1e6
  echo "supply gain at $&mhz MHz: $&psrdb dB, $&referred nA/mV at the input"
end
meas ac psr1 find supplygain at=1e6
meas ac psr35 find supplygain at=35e6
let supply_db_1mhz = db(psr1)
let supply_db_35mhz = db(psr35)
echo "supply_db_1mhz = $&supply_db_1mhz"
echo "supply_db_35mhz = $&supply_db_35mhz"
alter vdd acmag = 0

* Linear range: the photocurrent at which the DC transimpedance, out over
* the photocurrent, has fallen 1 dB below its value at 1 uA.
dc iph 0 300u 1u
let lift = v(out) - v(out)[0]
* i-sweep can't be named in an expression, so the 1 uA grid is rebuilt
let current = 1e-6 * vector(length(lift))
let dcz = lift / (current + 1e-12)
meas dc zsmall find dcz at=1u
let compressed = zsmall * 0.8913
let linear = 0
meas dc linear when dcz=compressed fall=1
if linear <= 0
  echo "linear range: no 1 dB compression below 300 uA"
  quit 1
end
meas dc swing find lift at=$&linear
let linear_ua = linear * 1e6
let linear_swing_mv = swing * 1000
echo "linear_ua = $&linear_ua"
echo "linear_swing_mv = $&linear_swing_mv"

* Overload: 500 uA for 200 ns with 1 ns edges, then the time until out is
* back within 10 mV (1 uA of photocurrent) of its dark level.
save v(out)
tran 0.1n 1.3u 0 0.5n
meas tran dark find v(out) at=99n
let band = 10m
let error = abs(v(out) - dark)
let settled = 0
meas tran settled when error=band fall=last
if settled <= 301n
  echo "overload: out never left the 10 mV band, or the measure failed"
  quit 1
end
let recovery_ns = (settled - 301n) * 1e9
meas tran peak max v(out) from=100n to=301n
let overload_out_v = peak
echo "recovery_ns = $&recovery_ns"
echo "overload_out_v = $&overload_out_v"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end
