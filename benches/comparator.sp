st_comparator testbench: offset by bisection at three common modes, decision time at 5 mV overdrive
.options num_threads=1

Vdd vdd 0 {vdd}

* inputs as the sampler presents them, 200 fF on each pin
* inp = base + step, the step moves the overdrive between strobes of the timing run
Vbase inp_base 0 dc 0.65
Vstep inp_drive inp_base dc 0 pulse(0 10m 120n 0.5n 0.5n 100n 1)
Rinp inp_drive inp 1k
Cinp inp 0 200f
Vinm inm_drive 0 dc 0.65
Rinm inm_drive inm 1k
Cinm inm 0 200f

* strobe high for 50 ns every 100 ns, as the sequencer drives it
Vstrobe strobe_drive 0 pulse(0 {vdd} 50n 0.5n 0.5n 50n 100n)
Rstrobe strobe_drive strobe 1k

* preamplifier enabled through 1 kOhm for the whole run
Venable enable_drive 0 {vdd}
Renable enable_drive enable 1k

Xdut vdd 0 inp inm strobe enable comp st_comparator
.csparam half = {vdd/2}

* logic input
Cload comp 0 10f

.control
let common = vector(3)
let common[0] = 0.4
let common[1] = 0.65
let common[2] = 0.9
let offset = vector(3)

* bisection on the first decision, read from the StrongARM's own outputs
* because the SR latch starts wherever the operating point left it
let k = 0
while k < 3
  let vcm = common[k]
  alter vinm dc = vcm
  let low = -40m
  let high = 40m
  let step = 0
  while step < 10
    let mid = (low + high) / 2
    let vin = vcm + mid
    alter vbase dc = vin
    tran 0.02n 99n
    let last = length(time) - 1
    let decision = v(xdut.latch_m)[last] - v(xdut.latch_p)[last]
    if decision > 0
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  if high > 39m | low < -39m
    echo "error: offset outside the 40 mV search range"
    quit 1
  end
  let offset[k] = 1e3 * (low + high) / 2
  let k = k + 1
end
let offset_low = offset[0]
let offset_mid = offset[1]
let offset_high = offset[2]
let worst = vecmax(abs(offset))
echo "offset_cm400_mv = $&offset_low"
echo "offset_cm650_mv = $&offset_mid"
echo "offset_cm900_mv = $&offset_high"
echo "offset_mv = $&worst"

* timing: -5 mV then +5 mV then -5 mV of overdrive about the offset at 0.65 V
alter vinm dc = 0.65
let vin = 0.65 + offset_mid * 1e-3 - 5m
alter vbase dc = vin
tran 0.02n 300n
meas tran first find v(comp) at=99n
meas tran second find v(comp) at=199n
meas tran third find v(comp) at=299n
if first > half | second < half | third > half
  echo "error: wrong decision at 5 mV of overdrive"
  quit 1
end
meas tran rise_delay trig v(strobe_drive) val=$&half rise=2 targ v(comp) val=$&half td=150n rise=1
meas tran fall_delay trig v(strobe_drive) val=$&half rise=3 targ v(comp) val=$&half td=250n fall=1
let decide = 1e9 * max(rise_delay, fall_delay)
echo "decide_ns = $&decide"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
