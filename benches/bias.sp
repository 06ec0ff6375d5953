Bias block: reference current copied on pbias, with the core's gate load on every line

.options num_threads=1

* Core-side load: ten copies of each mirror unit and capacitors for the rest
* of the gate load. Two pbias units form the copy of the reference branch
* that is read.
.subckt bias_load sup pbias nbias ncas pref pcopy ncopy
XPR1 pref pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2 pref pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC3 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC4 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC5 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC6 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC7 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC8 pcopy pbias sup sup sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC1 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC2 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC3 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC4 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC5 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC6 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC7 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC8 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC9 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC10 ncopy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpgate pbias sup 2.9p
Cngate nbias 0 2.9p
Ccgate ncas 0 0.5p
.ends bias_load

* Supply ramped in 1 us, so that the loop leaves its zero state
Vsup sup 0 pwl(0 0 1u {vdd})
Vidd sup bsup 0
Xdut bsup 0 pbias nbias ncas tia_bias
Xload sup pbias nbias ncas pref pcopy ncopy bias_load

* Copy drains held where the core holds its own: PMOS 0.65 V below the
* supply, NMOS at 0.75 V
Vref pref phold 0
Vpcopy pcopy phold 0
Vphold sup phold 0.65
Vncopy nhold ncopy 0
Vnhold nhold 0 0.75

.control
save i(Vref) i(Vpcopy) i(Vncopy) i(Vidd) v(ncas)
tran 20n 30u

* settled values at the end of the run
let last = length(time) - 1
let iref_ua = i(Vref)[last] * 1e6
let punit_ua = i(Vpcopy)[last] * 1e6 / 8
let nunit_ua = i(Vncopy)[last] * 1e6 / 10
let idd_ua = i(Vidd)[last] * 1e6
let ncas_v = v(ncas)[last]
echo "bias settled (uA, V): pbias unit $&punit_ua, nbias unit $&nunit_ua, ncas $&ncas_v, supply $&idd_ua"
echo "iref_ua = $&iref_ua"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
