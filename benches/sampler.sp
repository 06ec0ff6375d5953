st_sampler testbench: one self-test sequence into the comparator, error on inp - inm at each strobe
.options num_threads=1

Vdd vdd 0 {vdd}

* out from the TIA's source follower
* out steps by exactly the threshold in force (210 mV, then 390 mV), so inp - inm should read zero
* whenever the comparator is strobed and anything else is error
Vout out_source 0 dc 0.6 ac 1 pwl(0 0.6 350n 0.6 355n 0.81 850n 0.81 855n 0.99)
Rout out_source out 150

* thresholds
Vcom thr_com_drive 0 0.4
Rcom thr_com_drive thr_com 1k
Vlo thr_lo_drive 0 0.61
Rlo thr_lo_drive thr_lo 1k
Vhi thr_hi_drive 0 0.79
Rhi thr_hi_drive thr_hi 1k

* sequence as tia_seq runs it at 20 MHz, from 100 ns
Vsample sample_drive 0 pwl(0 0 100n 0 100.5n {vdd} 300n {vdd} 300.5n 0)
Rsample sample_drive sample 1k
Vinject inject_drive 0 pwl(0 0 350n 0 350.5n {vdd} 1000n {vdd} 1000.5n 0)
Rinject inject_drive inject 1k
Vsel_lo sel_lo_drive 0 pwl(0 0 750n 0 750.5n {vdd} 850n {vdd} 850.5n 0)
Rsel_lo sel_lo_drive sel_lo 1k
Vsel_hi sel_hi_drive 0 pwl(0 0 850n 0 850.5n {vdd} 1000n {vdd} 1000.5n 0)
Rsel_hi sel_hi_drive sel_hi 1k
Vstrobe strobe_drive 0 pwl(0 0 800n 0 800.5n {vdd} 850n {vdd} 850.5n 0 900n 0 900.5n {vdd} 950n {vdd} 950.5n 0)
Rstrobe strobe_drive strobe 1k

Xdut vdd 0 out thr_com thr_lo thr_hi sample inject sel_lo sel_hi inp inm st_sampler
Xcomparator vdd 0 inp inm strobe inject comp st_comparator
Cload comp 0 10f

.control
* load on out in normal operation, every control low
op
ac lin 1 10meg 10meg
let cout = 1e15 * imag(-i(vout)) / (2 * pi * 10e6)
echo "sampler_cout_ff = $&cout"

tran 0.05n 1000n
let diff = v(inp) - v(inm)

* gain from out to inp - inm, end of the inject-only cycles
meas tran settled find diff at=749n
let gain = settled / 0.21
echo "sampler_gain = $&gain"

* error just before each strobe
meas tran at_lo find diff at=799n
meas tran at_hi find diff at=899n
let error_lo = 1e3 * at_lo
let error_hi = 1e3 * at_hi
let worst = max(abs(error_lo), abs(error_hi))
echo "sampler_error_lo_mv = $&error_lo"
echo "sampler_error_hi_mv = $&error_hi"
echo "sampler_error_mv = $&worst"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
