st_sampler testbench: held step error at inp - inm before each strobe, referred to out
.options num_threads=1

Vdd vdd 0 {vdd}

* out from the TIA's source follower, about 150 Ohm
* out steps by exactly the threshold in force (210 mV, then 390 mV), so inp - inm
* should read zero before each strobe and anything else is error
Vout out_source 0 dc 0.6 ac 1 pwl(0 0.6 350n 0.6 355n 0.81 850n 0.81 855n 0.99)
Rout out_source out 150

* thresholds through 1 kOhm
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

Xdut vdd 0 out thr_com thr_lo thr_hi sample inject sel_lo sel_hi inp inm far_out far_thr st_sampler

* Comparator's input load: its preamplifier pair at the same size, the tail
* mirrored from a reference that inject turns on, and the 36 kOhm loads
Iref pre_bias 0 pwl(0 0 350n 0 350.5n 12u 1000n 12u 1000.5n 0)
XMref pre_bias pre_bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMtail pre_tail pre_bias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMpre_p amp_p inp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=129 ps=129
XMpre_m amp_m inm pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=129 ps=129
Rload_p amp_p 0 36k
Rload_m amp_m 0 36k

.control
save v(inp) v(inm) v(out) i(vout)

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

* error just before each strobe, and referred to out through the gain
meas tran at_lo find diff at=799n
meas tran at_hi find diff at=899n
let error_lo = 1e3 * at_lo
let error_hi = 1e3 * at_hi
let worst = max(abs(error_lo), abs(error_hi))
let at_out = worst / gain
echo "sampler_error_lo_mv = $&error_lo"
echo "sampler_error_hi_mv = $&error_hi"
echo "sampler_error_mv = $&worst"
echo "error_at_out_mv = $&at_out"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
