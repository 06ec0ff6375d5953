TIA input capacitance and bandwidth against the relief expressions
.options num_threads=1 klu
.param cf0=0 cf1=0 cf2=0 cf3=0
.csparam supply = {vdd}
.include benches/fixture.spice
.include spice/tia_afe.spice
.include benches/frontend.spice

* photocurrent for the response, a test current at the input for its admittance
iph photo 0 dc 0 ac 0
itest 0 in dc 0 ac 0

* one bank unit on its own, for the unit capacitance at this corner
vunit unit 0 dc 0 ac 0
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
save v(in) v(out) v(xafe.x) v(xafe.b) v(xafe.a) i(vunit)

* bench photodiode, as fixture.spice draws it
let rs = 100
let cd = 8p

* fixed units of tia_cf_bank, always on
let fixed_units = 4

alter vunit acmag = 1
ac lin 1 5e6 5e6
let unitcap = imag(-i(vunit)) / (2 * pi * 5e6)
alter vunit acmag = 0
set constants = $curplot

let cin = vector(16)
let ga = vector(16)
let inputgain = vector(16)
let inputpole = vector(16)
let cascodegain = vector(16)
let cascodepole = vector(16)
let buffergain = vector(16)
let bufferpole = vector(16)
let reliefgain = vector(16)
let reliefpole = vector(16)
let cf = vector(16)
let measured = vector(16)
let predicted = vector(16)
let midband = vector(16)
set results = $curplot

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot $constants
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  alter vcf0 dc = $&bit0 * $&supply
  alter vcf1 dc = $&bit1 * $&supply
  alter vcf2 dc = $&bit2 * $&supply
  alter vcf3 dc = $&bit3 * $&supply
  let {$results}.cf[$code] = (fixed_units + $code) * unitcap

  * Each stage measured on its own with a test current at the input, as a
  * gain and one pole: the input device into the cascode's source (x), the
  * cascode into node b, the buffer, and stage A from b to a. Cin and stage
  * A's gain are read at 5 MHz, above stage A's coupling corner. Stage B's
  * inner node x is a net of the analog top's own level, so it has one name
  * in the schematic and in the extracted netlist.
  alter itest acmag = 1
  alter iph acmag = 0
  ac dec 40 1e5 5e9
  let admittance = 1 / v(in)
  let capacitance = imag(admittance) / (2 * pi * frequency)
  meas ac cin_at find capacitance at=5e6
  let {$results}.cin[$code] = cin_at
  let garatio = real(v(xafe.a) / v(in))
  meas ac ga_at find garatio at=5e6
  let {$results}.ga[$code] = ga_at
  let stages = vector(4)
  let poles = vector(4)
  let stage0 = abs(v(xafe.x)) / vm(in)
  let stage1 = abs(v(xafe.b)) / abs(v(xafe.x))
  let stage2 = vm(out) / abs(v(xafe.b))
  let stage3 = abs(v(xafe.a)) / abs(v(xafe.b))
  let last = length(frequency) - 1
  foreach index 0 1 2 3
    if $index = 3
      meas ac gain find stage$index at=5e6
    else
      meas ac gain find stage$index at=1e6
    end
    let edge = gain / sqrt(2)
    let pole = 1e15
    if stage$index[last] < edge
      meas ac pole when stage$index=edge fall=1 from=1e6
    end
    let stages[$index] = gain
    let poles[$index] = pole
  end
  let {$results}.inputgain[$code] = stages[0]
  let {$results}.inputpole[$code] = poles[0]
  let {$results}.cascodegain[$code] = stages[1]
  let {$results}.cascodepole[$code] = poles[1]
  let {$results}.buffergain[$code] = stages[2]
  let {$results}.bufferpole[$code] = poles[2]
  let {$results}.reliefgain[$code] = stages[3]
  let {$results}.reliefpole[$code] = poles[3]

  * the response to the photocurrent
  alter itest acmag = 0
  alter iph acmag = 1
  ac dec 40 1e5 1e9
  meas ac zmid find vm(out) at=1e6
  let edge = zmid / sqrt(2)
  let fall = 0
  meas ac fall when vm(out)=edge fall=last
  if fall <= 0
    echo "code $code: no -3 dB point"
    quit 1
  end
  let {$results}.measured[$code] = fall
  let {$results}.midband[$code] = zmid
end
setplot $results

* Cp as the one value that fits every code best. The off units' bottom plates
* are grounded, so they count in Cp and only the on units in Cf.
let total = mean(cin + cf * ga)
let cp = total - cf
let expected = cp + cf * (1 - ga)
let cin_error = 100 * abs(cin - expected) / cin
let cin_error_pct = vecmax(cin_error)
let loopgain = inputgain * cascodegain * buffergain
let rf = midband * (1 + loopgain) / loopgain

* The closed loop, with the photodiode's node, the input, stage A's output
* and the two nodes of stage B as its states. The forward path L(s) and the
* relief gain Ga(s) are built from the stages' gains and poles:
*   Yin = s C0 + (1 + L(s))/Rf + s Cf (1 - Ga(s))
*   Z(s) = L(s) / (Yin (1 + s Rs Cd) + s Cd)
* C0 is Cp less the photodiode's 8 pF behind its 100 Ohm, and less the
* negative capacitance that the forward path's lag gives at 5 MHz, where Cp
* was read. The -3 dB point is found on a grid of its own, from one sweep whose
* circuit values are not used, only its frequencies.
setplot $constants
ac dec 200 1e5 1e9
set grid = $curplot
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot $grid
  let s = j(2 * pi * frequency)
  let stageb = {$results}.inputgain[$code] * {$results}.cascodegain[$code] / (1 + s / (2 * pi * {$results}.inputpole[$code])) / (1 + s / (2 * pi * {$results}.cascodepole[$code]))
  let lofs = stageb * {$results}.buffergain[$code] / (1 + s / (2 * pi * {$results}.bufferpole[$code]))
  let gaofs = stageb * {$results}.reliefgain[$code] / (1 + s / (2 * pi * {$results}.reliefpole[$code]))
  let rfcode = {$results}.rf[$code]
  let cfcode = {$results}.cf[$code]
  let w5 = 2 * pi * 5e6
  let lag = imag(lofs)
  meas ac lag5 find lag at=5e6
  let c0 = {$results}.cp[$code] - cd / (1 + (w5 * rs * cd)^2) - lag5 / (w5 * rfcode)
  let yin = s * c0 + (1 + lofs) / rfcode + s * cfcode * (1 - gaofs)
  let zofs = abs(lofs / (yin * (1 + s * rs * cd) + s * cd))
  meas ac zexpr find zofs at=1e6
  let exedge = zexpr / sqrt(2)
  let exfall = 0
  meas ac exfall when zofs=exedge fall=last
  if exfall <= 0
    echo "code $code: the expression has no -3 dB point below 1 GHz"
    quit 1
  end
  let {$results}.predicted[$code] = exfall
end
setplot $results
let bw_error = 100 * abs(predicted - measured) / measured
let bw_error_pct = vecmax(bw_error)

foreach code 0 4 8 12 15
  let row = vector(8)
  let row[0] = cin[$code] * 1e12
  let row[1] = cp[$code] * 1e12
  let row[2] = cf[$code] * 1e15
  let row[3] = ga[$code]
  let row[4] = loopgain[$code]
  let row[5] = measured[$code] / 1e6
  let row[6] = predicted[$code] / 1e6
  let row[7] = bw_error[$code]
  echo "code $code: Cin, Cp (pF), Cf (fF), Ga, L0, f3dB, expression (MHz), error (%): $&row"
  let row = vector(8)
  let row[0] = inputgain[$code]
  let row[1] = inputpole[$code] / 1e6
  let row[2] = cascodegain[$code]
  let row[3] = cascodepole[$code] / 1e6
  let row[4] = buffergain[$code]
  let row[5] = bufferpole[$code] / 1e6
  let row[6] = reliefgain[$code]
  let row[7] = reliefpole[$code] / 1e6
  echo "code $code: stage gains and poles (MHz), input, cascode, buffer, stage A: $&row"
end
echo "bandwidth error of codes 0 to 15 (%): $&bw_error"
let ga_default = ga[8]
let cp_pf = cp[8] * 1e12
let unit_ff = unitcap * 1e15
echo "ga = $&ga_default"
echo "cp_pf = $&cp_pf"
echo "unit_ff = $&unit_ff"
echo "cin_error_pct = $&cin_error_pct"
echo "bw_error_pct = $&bw_error_pct"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end
