Bias start-up from fast and slow supply ramps

.options num_threads=1

* TIA-side load of the three lines
* Ten copies of each mirror unit, and capacitors for the rest of the
* gate load (about 3 pF on pbias and nbias, 0.5 pF on ncas).
* Two pbias units form their own group, a copy of the reference branch.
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

* Fast ramp
Vfast sfast 0 pwl(0 0 100n {vdd})
Vidd_fast sfast bfast 0
Xbias_fast bfast 0 pbias_fast nbias_fast ncas_fast tia_bias
Xload_fast sfast pbias_fast nbias_fast ncas_fast pref_fast pcopy_fast ncopy_fast bias_load

* Copy drains held mid-window
* The PMOS drains follow the ramp 0.65 V below it, the NMOS drains sit at 0.75 V.
Vref_fast pref_fast phold_fast 0
Vpcopy_fast pcopy_fast phold_fast 0
Vphold_fast sfast phold_fast 0.65
Vncopy_fast nhold_fast ncopy_fast 0
Vnhold_fast nhold_fast 0 0.75

* Slow ramp
Vslow sslow 0 pwl(0 0 100u {vdd})
Vidd_slow sslow bslow 0
Xbias_slow bslow 0 pbias_slow nbias_slow ncas_slow tia_bias
Xload_slow sslow pbias_slow nbias_slow ncas_slow pref_slow pcopy_slow ncopy_slow bias_load
Vref_slow pref_slow phold_slow 0
Vpcopy_slow pcopy_slow phold_slow 0
Vphold_slow sslow phold_slow 0.65
Vncopy_slow nhold_slow ncopy_slow 0
Vnhold_slow nhold_slow 0 0.75

.control
save v(ncas_fast) v(ncas_slow) i(Vidd_fast) i(Vidd_slow) i(Vref_fast) i(Vref_slow) i(Vpcopy_fast) i(Vpcopy_slow) i(Vncopy_fast) i(Vncopy_slow)
tran 10n 150u

* Settled values at the end of the run
let last = length(time) - 1
let iref_fast = i(Vref_fast)[last] * 1e6
let iref_slow = i(Vref_slow)[last] * 1e6
let idd_fast = i(Vidd_fast)[last] * 1e6
let idd_slow = i(Vidd_slow)[last] * 1e6
let punit_fast = i(Vpcopy_fast)[last] * 1e6 / 8
let punit_slow = i(Vpcopy_slow)[last] * 1e6 / 8
let nunit_fast = i(Vncopy_fast)[last] * 1e6 / 10
let nunit_slow = i(Vncopy_slow)[last] * 1e6 / 10
let ncas_fast = v(ncas_fast)[last]
let ncas_slow = v(ncas_slow)[last]

* Diagnostics, kept free of the figure pattern
echo "fast ramp (uA, V): reference copy $&iref_fast, pbias unit $&punit_fast, nbias unit $&nunit_fast, ncas $&ncas_fast, supply $&idd_fast"
echo "slow ramp (uA, V): reference copy $&iref_slow, pbias unit $&punit_slow, nbias unit $&nunit_slow, ncas $&ncas_slow, supply $&idd_slow"

* Figures
* The lower reference current of the two ramps, and the higher supply current.
let ibias_ua = iref_fast
if iref_slow < iref_fast
  let ibias_ua = iref_slow
end
let bias_idd_ua = idd_fast
if idd_slow > idd_fast
  let bias_idd_ua = idd_slow
end
echo "ibias_ua = $&ibias_ua"
echo "bias_idd_ua = $&bias_idd_ua"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc

.end
