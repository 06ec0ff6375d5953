st_inject: test step over three times iref, with in held over the input's dark range
.options num_threads=1

Vdd vdd 0 {vdd}

* tester's reference source
Iref 0 iref 10u
Rtester iref 0 100meg

* the input at its dark level, 0.45 to 0.65 V over the corners
Vin in 0 dc 0.55

Vinject inject_drive 0 dc {vdd}
Rinject inject_drive inject 1k

Xdut vdd 0 iref in inject st_inject

.control
op
if abs(i(vin)) < 1u
  echo "error: no test current at the operating point"
  quit 1
end

* Step against 3 iref, iref taken at the pin so that the tester's
* 100 MOhm is not counted against the mirror
dc vin 0.45 0.65 0.01
let sunk = -i(vin)
let iref_pin = 10u - v(iref) / 100meg
let error = 100 * abs(sunk / (3 * iref_pin) - 1)
let low_ua = 1e6 * sunk[0]
let high_ua = 1e6 * sunk[20]
echo "step at 0.45 and 0.65 V (uA): $&low_ua, $&high_ua"
let worst = vecmax(error)
echo "inject_error_pct = $&worst"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
