st_comparator testbench: input offset by bisection on the first decision after reset
.options num_threads=1

Vdd vdd 0 {vdd}

* inputs as the sampler presents them, 200 fF on each pin, at the common
* mode of the self-test's decisions (thr_com plus about half the step)
Vbase inp_drive 0 dc 0.55
Rinp inp_drive inp 1k
Cinp inp 0 200f
Vinm inm_drive 0 dc 0.55
Rinm inm_drive inm 1k
Cinm inm 0 200f

* one strobe after the reset state of the operating point
Vstrobe strobe_drive 0 pulse(0 {vdd} 4n 0.5n 0.5n 50n 100n)
Rstrobe strobe_drive strobe 1k

* preamplifier enabled through 1 kOhm
Venable enable_drive 0 {vdd}
Renable enable_drive enable 1k

Xdut vdd 0 inp inm strobe enable comp st_comparator
Cload comp 0 10f

.control
save v(xdut.latch_p) v(xdut.latch_m)

* Six steps over +-30 mV leave 0.94 mV between the last two inputs. The
* decision is read from the StrongARM's own outputs, because the SR latch
* starts wherever the operating point left it.
let common = 0.55
let low = -30m
let high = 30m
let step = 0
while step < 6
  let mid = (low + high) / 2
  let vin = common + mid
  alter vbase dc = vin
  tran 0.02n 11n
  let last = length(time) - 1
  let decision = v(xdut.latch_m)[last] - v(xdut.latch_p)[last]
  if abs(decision) < 0.5
    echo "error: no decision 7 ns after the strobe"
    quit 1
  end
  if decision > 0
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
if high > 29m | low < -29m
  echo "error: offset outside the 30 mV search range"
  quit 1
end
let offset = 1e3 * (low + high) / 2
echo "offset_mv = $&offset"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
