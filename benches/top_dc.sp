TIA whole front end with the ambient-light loop on and the sequencer in the loop
.options num_threads=1 klu
.param cf0=0 cf1=0 cf2=0 cf3=1
.csparam supply = {vdd}
.include benches/fixture.spice
.include spice/tia_afe.spice
.include spice/tia_ip.spice

* bench clock from 50 Ohm, 0.5 ns edges
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 50

* The nominal run holds 200 uA of ambient, raises test_en at 1.2 us, takes the
* 2 uA reference after the sequence while test_en is still high, then lets
* the loop run again and sends the pattern. A mismatch sample holds 50 uA,
* raises test_en at 200 ns on the same clock phase, and stops once pass is read.
.param test_start = {1200n - 1000n * MC_MM_SWITCH}
.param ambient = {200u - 150u * MC_MM_SWITCH}
.csparam sampled = {MC_MM_SWITCH}
.csparam test_start = {test_start}
vtest testsrc 0 pwl(0 0 {test_start} 0 {test_start + 0.5n} {vdd} {test_start + 1800n} {vdd} {test_start + 1800.5n} 0)
rtest testsrc test_en 1k
rdcen vdd dc_en 1k

* ambient, the reference step from 2.4 to 2.9 us, and the 16-bit PRBS7 window
* of top's bench at 10 uA from 3.6 us
iamb photo 0 dc {ambient}
iph photo 0 pwl(0n 0u 2400n 0u 2401n 2u 2900n 2u 2901n 0u 3610n 0u 3611n 10u 3630n 10u 3631n 0u 3670n 0u 3671n 10u 3680n 10u 3681n 0u 3690n 0u 3691n 10u 3700n 10u 3701n 0u 3730n 0u 3731n 10u 3760n 10u 3761n 0u)

* the analog top with its ambient source metered into in, and the sequencer
xafe vdd 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp
+ dc_en test_en indcc gate gate tia_afe
vmeter indcc in dc 0
xseq 0 clk test_en comp pass strobe sel_hi sel_lo inject sample tia_seq_io
cpass pass 0 5f

.control
let pass_at = test_start + 1100n
if sampled > 0.5
  save v(out) v(pass) v(inject) i(vmeter)
  let stop_at = pass_at + 10n
  tran 0.1n $&stop_at 0 2n
else
  save v(out) v(pass) v(inject) i(vmeter) v(gate)
  tran 0.1n 3.8u 0 2n
end

* self-test step against the sampled dark level, as top's bench reads it
meas tran injectrise when v(inject)=0.9 rise=1
let before = injectrise - 5n
let settled = injectrise + 395n
meas tran dark find v(out) at=$&before
meas tran lifted find v(out) at=$&settled
let step = lifted - dark
let step_mv = step * 1000

meas tran passlevel find v(pass) at=$&pass_at
let halfsupply = supply / 2
let pass = (passlevel gt halfsupply)
echo "step_mv = $&step_mv"
echo "pass = $&pass"

if sampled < 0.5
  * the source's current while the loop is held, from just before test_en
  * rises to just before it falls, the reference step done
  let held_from = test_start - 5n
  let held_to = test_start + 1790n
  meas tran source_from find i(vmeter) at=$&held_from
  meas tran source_to find i(vmeter) at=$&held_to
  let droop_ua = abs(source_to - source_from) * 1e6

  * photodiode-path reference from the 2 uA step, taken while the loop is held
  meas tran base find v(out) at=2390n
  meas tran top find v(out) at=2890n
  let zt = (top - base) / 2u
  let match_pct = 100 * abs(step / 30u / zt - 1)

  * pattern recovered at each bit centre against the half level
  meas tran floor find v(out) at=3590n
  let half = floor + 5u * zt
  meas tran arrival when v(out)=$&half rise=1 from=3600n
  let delay = arrival - 3610n
  compose bits values 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1
  let errors = 0
  let index = 0
  while index < 16
    let centre = 3600n + (index + 0.5) * 10n + delay
    meas tran sample find v(out) at=$&centre
    let decided = (sample gt half)
    let errors = errors + abs(decided - bits[index])
    let index = index + 1
  end
  let job = pass * (errors eq 0)

  let source_ua = source_from * 1e6
  echo "source $&source_ua uA before the test, dark level $&dark V, 2 uA response $&zt Ohm, bit errors $&errors"
  echo "droop_ua = $&droop_ua"
  echo "match_pct = $&match_pct"
  echo "job = $&job"
end

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end
