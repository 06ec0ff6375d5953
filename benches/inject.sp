st_inject testbench: test current, compliance, idle current, added capacitance and settling
.options num_threads=1

Vdd vdd 0 {vdd}

* tester's reference source
Iref 0 iref 10u
Rtester iref 0 100meg

* TIA input held at its operating point
Vin in 0 dc 0.68 ac 1

Vinject inject_drive 0 dc {vdd} pulse(0 {vdd} 100n 0.5n 0.5n 400n 1u)
Rinject inject_drive inject 1k

Xdut vdd 0 iref in inject st_inject

.control
let nominal = 30u

* sunk current and compliance with inject held high
op
if abs(i(vin)) < 1u
  echo "error: no test current at the operating point"
  quit 1
end
dc vin 0.45 0.85 0.01
let sunk = -i(vin)
let error = 100 * abs(sunk / nominal - 1)
let at_low = sunk[5]
let at_high = sunk[35]
let worst = vecmax(error)
let low_ua = 1e6 * at_low
let high_ua = 1e6 * at_high
echo "inject_ua = $&low_ua"
echo "inject_ua = $&high_ua"
echo "inject_error_pct = $&worst"

* capacitance at in, 10 MHz
ac lin 1 10meg 10meg
let cin_on = 1e15 * imag(-i(vin)) / (2 * pi * 10e6)
echo "inject_cin_ff = $&cin_on"

* idle: current steered to vdd
alter vinject dc = 0
op
let idle_ua = 1e6 * abs(i(vin))
echo "inject_idle_ua = $&idle_ua"
ac lin 1 10meg 10meg
let cin_off = 1e15 * imag(-i(vin)) / (2 * pi * 10e6)
echo "inject_cin_idle_ff = $&cin_off"

* settling after inject rises at 100 ns
tran 0.05n 400n
let sunk_t = -i(vin)
meas tran final avg sunk_t from=350n to=400n
let band = abs(sunk_t - final) - 0.01 * final
let settle_at = -1
meas tran settle_at when band=0 fall=last
if settle_at < 100n
  echo "error: the test current did not settle"
  quit 1
end
let settle_ns = 1e9 * settle_at - 100
echo "inject_settle_ns = $&settle_ns"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
