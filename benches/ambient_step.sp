Ambient-light loop settling after steps of DC photocurrent from 0 to 200 uA and back
.options num_threads=1 klu
.param cf0=0 cf1=0 cf2=0 cf3=1
.include benches/fixture.spice
.include spice/tia_afe.spice
.include benches/idle_pins.spice

* mode on, the source metered into in, the loop closed
xafe vdd 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp
+ mode testen indcc gate gate tia_afe
rmode vdd mode 1k
rtesten testen 0 1k
vmeter indcc in dc 0

* 200 uA from 10 us to 160 us, with 100 ns edges
iph photo 0 pwl(0 0 10u 0 10.1u 200u 160u 200u 160.1u 0)

.control
save i(vmeter) v(out) v(in) v(gate)
tran 100n 310u 0 1u

* waveforms for the datasheet's plot, into the run's folder
set filetype=ascii
write ambient_step.raw v(out) i(vmeter)

* the source's miss against the photocurrent, settled once it stays within 1 uA
let target = 200u * (time gt 10.05u) * (time lt 160.05u)
let miss = abs(i(vmeter) - target)
meas tran upward when miss=1u cross=last from=10.1u to=160u
meas tran downward when miss=1u cross=last from=160.1u to=310u
meas tran up_end find miss at=159.9u
meas tran down_end find miss at=309.9u
meas tran in_least min v(in)
meas tran gate_least min v(gate)
let settle_up_us = (upward - 10u) * 1e6
let settle_down_us = (downward - 160u) * 1e6

* a miss still over 1 uA at the end of a window has not settled in it
if up_end > 1u
  let settle_up_us = 150
end
if down_end > 1u
  let settle_down_us = 150
end
let settle_us = settle_up_us
if settle_down_us > settle_us
  let settle_us = settle_down_us
end
let up_end_ua = up_end * 1e6
let down_end_ua = down_end * 1e6
echo "miss at the end of each window: $&up_end_ua uA up, $&down_end_ua uA down"
echo "lowest in $&in_least V, lowest gate $&gate_least V"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "settle_us = $&settle_us"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end
