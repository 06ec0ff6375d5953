TIA loop gain at the core's gate by Tian's method, every Cf code
.options num_threads=1
.param cf0=0 cf1=0 cf2=0 cf3=0
.csparam supply = {vdd}
.include benches/fixture.spice
.include spice/tia_afe.spice

* the analog top as in tia_afe, with the gate cut from the input
vidle idle 0 0
ridle1 idle sample 1k
ridle2 idle inject 1k
ridle3 idle sellow 1k
ridle4 idle selhigh 1k
ridle5 idle strobe 1k
xcore vdd 0 in gate out cf0 cf1 cf2 cf3 pbias nbias ncas tia_core
xbias vdd 0 pbias nbias ncas tia_bias
xinject vdd 0 irefpin in inject st_inject
xsampler vdd 0 out thrcom thrlo thrhi sample inject sellow selhigh inp inm st_sampler
xcomp vdd 0 inp inm strobe comp st_comparator
ccomp comp 0 5f
cwin in 0 40f
cwout out 0 40f
cwpbias pbias 0 30f
cwnbias nbias 0 30f
cwncas ncas 0 20f
cwinp inp 0 10f
cwinm inm 0 10f

* probe: voltage in series at the gate, current into it
iph photo 0 dc 0
vprobe in gate dc 0 ac 1
iinject 0 gate dc 0 ac 0

.control
set filetype=ascii
set appendwrite
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  alter vcf0 dc = $&bit0 * $&supply
  alter vcf1 dc = $&bit1 * $&supply
  alter vcf2 dc = $&bit2 * $&supply
  alter vcf3 dc = $&bit3 * $&supply

  * voltage injection
  alter vprobe acmag = 1
  alter iinject acmag = 0
  ac dec 40 1e5 5e9
  write stability_voltage.raw v(in) v(gate)

  * current injection
  alter vprobe acmag = 0
  alter iinject acmag = 1
  ac dec 40 1e5 5e9
  write stability_current.raw i(vprobe)
end
.endc
.end
