# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix.

## Stage B lost a third of its gain by 10 MHz

Seen at tt on the first scratch AC bench of the core, with ideal-current stand-ins for the bias lines: B fell from 16.5 at 1 MHz to 10.4 at 30 MHz, and the bandwidth at the top code was 26 MHz.
Cause: the cascode's gate line had about 17 kOhm of source impedance and nothing else on it, so the cascode's own Cgs tied the gate to its source above 10 MHz and the cascode stopped working.
Fix: every gate line is RC-filtered with a few pF of MIM in the bias block, which holds the cascode's gate at AC ground. The same holds for the bleed's gate.

## The buffer would not simulate at 1200 um

ngspice stopped with "could not find a valid modelname" for the buffer at W = 1200 um.
Cause: the kit's nfet_01v8_lvt bins end at W = 1010 um, counted over all fingers.
Fix: the buffer is two devices of 600 um.

## The bank could not reach 40 MHz at tt

With 11 fixed units and B near 14, the top code gave 26 MHz at tt and barely any peaking.
Cause: L0 was near 15 and Ga near 20, so the relief at the top code was about 0.3.
Fix: the load resistor was raised to about 700 Ohm with a 1 mA bleed (B near 21 at tt), and stage A was put in an isolated p-well (Ga near 30).

## Node b had no room for the test step at ss_cold

The review's budget put b(dark) at 1.15 V or less at ss_cold. Vgs of stage B plus Vgs of the buffer is at least 1.25 V there for any practical width.
Cause: two nfet_01v8_lvt gate-source drops stack between the input and node b.
Fix: the bleed feeds the cascode's source instead of node b, and the buffer runs long and at low density. The top bench prints the least headroom of the load and the bleed while the step is on.

## The top codes lost phase margin at ss_cold

Seen in the first `signoff run` of tia.toml (schematic): with 8 fixed units in the bank, the worst of the 16 mismatch samples at ss_cold gave 40.0 degrees at code 15.
Cause: the relief loop has a positive zero, which limits the margin to about acos of Cf Ga/(Cp + Cf). At ss_cold the MIM is at its high corner and Ga is highest, so the relief there is about twice that at ff_hot.
Fix: a stage A pole near 150 MHz, and a bank of 4 fixed units and four binary bits. The second run gave 49.4 degrees at ss_cold, and the trim still reaches 40 MHz at ff_hot (code 12).

## The self-test pass bit dropped in some samples at ff_hot

Seen in the first `signoff run` of tia.toml: 3 of the 8 mismatch samples at ff_hot gave pass = 0, with test steps of 268 to 280 mV against thresholds of 210 and 390 mV.
Cause: not isolated. The comparator and sampler were still being sized at that run (the input pair then grew to 32/1 and the latch devices to L = 0.5), and the step and thresholds reach the comparator scaled by about 0.8 through the sampling capacitors.
Fix: with the final comparator and sampler, the second run set the pass bit in all 24 samples.

## The bandwidth expression reads high

Seen in the relief bench of the second `signoff run` (schematic): the expression (1 + L0)/(2 pi Rf Cin), with L0, Rf and Cin measured, reads 17 to 20 % above the measured bandwidth at code 0 and up to 92 % above at code 15 at ss_cold, against a limit of 20 %.
Cause: the expression is first order. It leaves out the photodiode's 100 Ohm, whose time constant with the photodiode's 8 pF (0.8 ns) adds to the loop's own, and the relief loop's positive zero, which matters more as Cin falls. The first term alone is 2 pi f3 x 0.8 ns, which is 18 % at 35 MHz and 20 % at 40 MHz. A scratch run of the relief bench at tt with the 100 Ohm taken out of the photodiode model agreed within 0.1 % at code 0, 4.5 % at code 8 and 20 % at code 15.
Fix: none yet. The row is pending, with this as its first attempt.
