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
let worst = 1000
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
  let tvoltage = -v(in) / v(gate)
  set voltageplot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iinject acmag = 1
  ac dec 40 1e5 5e9
  let tcurrent = -i(vprobe) / (1 + i(vprobe))
  let tv = {$voltageplot}.tvoltage
  let loop = (tv * tcurrent - 1) / (tv + tcurrent + 2)
  let gain = db(loop)
  let phase = 180 / pi * cph(loop)

  * every downward unity crossing, the worst margin kept
  let points = length(gain)
  let index = 1
  let margin = 1000
  let crossings = 0
  while index < points
    if (gain[index - 1] >= 0) & (gain[index] < 0)
      let share = gain[index - 1] / (gain[index - 1] - gain[index])
      let crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
      let crossings = crossings + 1
      if 180 + crossing < margin
        let margin = 180 + crossing
        let unity = frequency[index]
      end
    end
    let index = index + 1
  end
  if crossings = 0
    echo "code $code has no unity crossing"
    quit 1
  end
  let lowgain = gain[0]
  echo "code $code: $&crossings crossing(s), margin $&margin deg near $&unity Hz, low-frequency gain $&lowgain dB"
  if margin < worst
    let worst = margin
  end
end
echo "pm_deg = $&worst"
.endc
.end
