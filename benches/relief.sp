TIA input capacitance and bandwidth against the relief expressions
.options num_threads=1
.param cf0=0 cf1=0 cf2=0 cf3=0
.csparam supply = {vdd}
.include benches/fixture.spice
.include benches/frontend.spice

* photocurrent for the response, a test current at the input for its admittance
iph photo 0 dc 0 ac 0
itest 0 in dc 0 ac 0

.control
op

* the bank's capacitors as the kit draws them at this corner
let fixed = @c.xafe.xfront.xcore.xbank.xcf0.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xcf1.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xcf2.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xcf3.c1[capacitance]
let weight0 = @c.xafe.xfront.xcore.xbank.xc0u0.c1[capacitance]
let weight1 = @c.xafe.xfront.xcore.xbank.xc1u0.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc1u1.c1[capacitance]
let weight2 = @c.xafe.xfront.xcore.xbank.xc2u0.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc2u1.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc2u2.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc2u3.c1[capacitance]
let weight3 = @c.xafe.xfront.xcore.xbank.xc3u0.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc3u1.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc3u2.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc3u3.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc3u4.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc3u5.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc3u6.c1[capacitance] + @c.xafe.xfront.xcore.xbank.xc3u7.c1[capacitance]
set constants = $curplot

let cin = vector(16)
let ga = vector(16)
let loopgain = vector(16)
let cf = vector(16)
let measured = vector(16)
let midband = vector(16)
set results = $curplot

* Cin and Ga at 5 MHz, where stage A's coupling and the photodiode's 100 Ohm are out of the way
let f0 = 5e6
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
  let {$results}.cf[$code] = fixed + bit0 * weight0 + bit1 * weight1 + bit2 * weight2 + bit3 * weight3

  alter itest acmag = 1
  alter iph acmag = 0
  ac lin 1 5e6 5e6
  let admittance = 1 / v(in)
  let {$results}.cin[$code] = imag(admittance) / (2 * pi * 5e6)
  let {$results}.ga[$code] = real(v(xafe.xfront.xcore.a) / v(in))
  let {$results}.loopgain[$code] = -real(v(out) / v(in))

  alter itest acmag = 0
  alter iph acmag = 1
  ac dec 40 1e5 1e9
  meas ac midband find vm(out) at=1e6
  let edge = midband / sqrt(2)
  let fall = 0
  meas ac fall when vm(out)=edge fall=last
  if fall <= 0
    echo "code $code: no -3 dB point"
    quit 1
  end
  let {$results}.measured[$code] = fall
  let {$results}.midband[$code] = midband
end
setplot $results

* Cp + Cf taken as the one value that fits every code best
let total = mean(cin + cf * ga)
let cp = total - cf
let expected = cp + cf * (1 - ga)
let cinerror = 100 * abs(cin - expected) / cin
let cin_error_pct = vecmax(cinerror)

* f3dB = (1 + L0) / (2 pi Rf Cin), with Rf from the midband and L0
let rf = midband * (1 + loopgain) / loopgain
let predicted = (1 + loopgain) / (2 * pi * rf * cin)
let bwerror = 100 * abs(predicted - measured) / measured
let bw_error_pct = vecmax(bwerror)

foreach code 0 4 8 12 15
  let row = vector(7)
  let row[0] = cin[$code] * 1e12
  let row[1] = cp[$code] * 1e12
  let row[2] = cf[$code] * 1e15
  let row[3] = ga[$code]
  let row[4] = loopgain[$code]
  let row[5] = measured[$code] / 1e6
  let row[6] = predicted[$code] / 1e6
  echo "code $code: Cin, Cp (pF), Cf (fF), Ga, L0, f3dB and its expression (MHz): $&row"
end
let ga_default = ga[8]
let cp_pf = cp[8] * 1e12
echo "ga = $&ga_default"
echo "cp_pf = $&cp_pf"
echo "cin_error_pct = $&cin_error_pct"
echo "bw_error_pct = $&bw_error_pct"
.endc
.end
