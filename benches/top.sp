TIA whole front end with the sequencer in the loop
.options num_threads=1 klu
.param cf0=0 cf1=0 cf2=0 cf3=1
.csparam supply = {vdd}
.include benches/fixture.spice
.include spice/tia_afe.spice
.include spice/tia_ip.spice

* bench clock from 50 Ohm, 0.5 ns edges
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 50

* Test enable through 1 kOhm: idle, self-test, then normal operation. A
* mismatch sample raises it after 200 ns instead of 1200 ns, on the same clock
* phase, because its run starts settled and only needs the self-test.
.param test_start = {1200n - 1000n * MC_MM_SWITCH}
.csparam sampled = {MC_MM_SWITCH}
.csparam test_start = {test_start}
vtest testsrc 0 pwl(0 0 {test_start} 0 {test_start + 0.5n} {vdd} {test_start + 1200n} {vdd} {test_start + 1200.5n} 0)
rtest testsrc test_en 1k

* photocurrent: a 2 uA step, then a 16-bit window of PRBS7 (x^7 + x^6 + 1, seed all ones, from bit 18) at 10 uA
iph photo 0 pwl(0n 0u 2700n 0u 2701n 2u 3200n 2u 3201n 0u 3410n 0u 3411n 10u 3430n 10u 3431n 0u 3470n 0u 3471n 10u 3480n 10u 3481n 0u 3490n 0u 3491n 10u 3500n 10u 3501n 0u 3530n 0u 3531n 10u 3560n 10u 3561n 0u)

xip vdd 0 in out clk irefpin thrcom thrlo thrhi test_en cf0 cf1 cf2 cf3 dc_en pass tia_ip
rdcen dc_en 0 1k
cpass pass 0 5f

.control
* A mismatch sample runs the self-test alone and stops once pass is read. Every
* least level below falls inside the self-test, so its run holds them all.
let pass_at = test_start + 1100n
if sampled > 0.5
  save v(vdd) v(out) v(pass) v(xip.inject) v(xip.xafe.x) v(xip.xafe.b)
  + v(xip.xafe.inp) v(xip.xafe.inm) v(xip.xafe.far_out) v(xip.xafe.far_thr)
  let stop_at = pass_at + 10n
  tran 0.1n $&stop_at 0 2n
else
  save v(vdd) v(out) v(pass) v(xip.inject) v(xip.xafe.x) v(xip.xafe.b) i(vdd)
  + v(xip.xafe.inp) v(xip.xafe.inm) v(xip.xafe.far_out) v(xip.xafe.far_thr)
  tran 0.1n 3.6u 0 2n

  * Waveforms for the datasheet's plot, into the run's folder. They are written
  * here because the let of pass below replaces the pass node's vector.
  set filetype=ascii
  write top.raw v(out) v(xip.inject) v(pass)

  * idle supply current with the clock running
  meas tran idle avg i(vdd) from=200n to=1200n
  let idd_ma = -idle * 1000
end

* self-test step, dark level just before inject and settled level at the end of its window
meas tran injectrise when v(xip.inject)=0.9 rise=1
let before = injectrise - 5n
let settled = injectrise + 395n
meas tran dark find v(out) at=$&before
meas tran lifted find v(out) at=$&settled
let step = lifted - dark
let step_mv = step * 1000
let bleedvsd = v(vdd) - v(xip.xafe.x)
let loadheadroom = v(vdd) - v(xip.xafe.b)
meas tran bleedleast min bleedvsd from=$&before to=$&settled
meas tran loadleast min loadheadroom from=$&before to=$&settled
let bleed_vsd_min_mv = bleedleast * 1000
let rl_headroom_min_mv = loadleast * 1000

* least level of the comparator's inputs and the far plates over the run
meas tran inpleast min v(xip.xafe.inp)
meas tran inmleast min v(xip.xafe.inm)
meas tran faroutleast min v(xip.xafe.far_out)
meas tran farthrleast min v(xip.xafe.far_thr)
let inp_min_mv = inpleast * 1000
let inm_min_mv = inmleast * 1000
let far_out_min_mv = faroutleast * 1000
let far_thr_min_mv = farthrleast * 1000

* pass bit once the sequence is done
meas tran passlevel find v(pass) at=$&pass_at
let halfsupply = supply / 2
let pass = (passlevel gt halfsupply)

echo "step_mv = $&step_mv"
echo "pass = $&pass"
echo "bleed_vsd_min_mv = $&bleed_vsd_min_mv"
echo "rl_headroom_min_mv = $&rl_headroom_min_mv"
echo "inp_min_mv = $&inp_min_mv"
echo "inm_min_mv = $&inm_min_mv"
echo "far_out_min_mv = $&far_out_min_mv"
echo "far_thr_min_mv = $&far_thr_min_mv"

* the rest of the run, without mismatch
if sampled < 0.5
  * photodiode-path transimpedance from the 2 uA step
  meas tran base find v(out) at=2650n
  meas tran top find v(out) at=3150n
  let zt = (top - base) / 2u
  let match_pct = 100 * abs(step / 30u / zt - 1)

  * pattern recovered at each bit centre against the half level, after the response's delay
  meas tran floor find v(out) at=3390n
  let half = floor + 5u * zt
  meas tran arrival when v(out)=$&half rise=1 from=3400n
  let delay = arrival - 3410n
  compose bits values 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1
  let errors = 0
  let index = 0
  while index < 16
    let centre = 3400n + (index + 0.5) * 10n + delay
    meas tran sample find v(out) at=$&centre
    let decided = (sample gt half)
    let errors = errors + abs(decided - bits[index])
    let index = index + 1
  end
  let job = pass * (errors eq 0)

  echo "dark level $&dark V, lifted level $&lifted V, test step $&step V, 2 uA response $&zt Ohm, pattern delay $&delay s, bit errors $&errors"
  echo "idd_ma = $&idd_ma"
  echo "match_pct = $&match_pct"
  echo "job = $&job"
end

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end
