TIA loop gain at the core's gate by Tian's method, every Cf code
.options num_threads=1 klu
.param cf0=0 cf1=0 cf2=0 cf3=0
.csparam supply = {vdd}
.include benches/fixture.spice
.include spice/tia_afe.spice

* the analog top with the gate cut from the input
.include benches/idle_pins.spice
xafe vdd 0 in gate out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sellow selhigh strobe comp dc_en test_en in dcc_gate dcc_gate tia_afe

* probe: voltage in series at the gate, current into it
iph photo 0 dc 0
vprobe in gate dc 0 ac 1
iinject 0 gate dc 0 ac 0

.control
save v(in) v(gate) i(vprobe)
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
  ac dec 20 1e5 5e9
  write stability_voltage.raw v(in) v(gate)

  * current injection
  alter vprobe acmag = 0
  alter iinject acmag = 1
  ac dec 20 1e5 5e9
  write stability_current.raw i(vprobe)
end

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end
