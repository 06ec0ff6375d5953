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
Cause: not isolated at the time. The comparator and sampler were still being sized at that run (the input pair then grew to 32/1 and the latch devices to L = 0.5), and the step and thresholds reach the comparator scaled by about 0.8 through the sampling capacitors. The edges bench later found the cause (see the entry on the decision edges below).
Fix: with the final comparator and sampler, the second run set the pass bit in all 24 samples.

## The bandwidth expression reads high

Seen in the relief bench of the second `signoff run` (schematic): the expression (1 + L0)/(2 pi Rf Cin), with L0, Rf and Cin measured, reads 17 to 20 % above the measured bandwidth at code 0 and up to 92 % above at code 15 at ss_cold, against a limit of 20 %.
Cause: the expression is first order. It leaves out the photodiode's 100 Ohm, whose time constant with the photodiode's 8 pF (0.8 ns) adds to the loop's own, and the relief loop's positive zero, which matters more as Cin falls. The first term alone is 2 pi f3 x 0.8 ns, which is 18 % at 35 MHz and 20 % at 40 MHz. A scratch run of the relief bench at tt with the 100 Ohm taken out of the photodiode model agreed within 0.1 % at code 0, 4.5 % at code 8 and 20 % at code 15.
Fix: the relief bench now builds the closed loop from each stage's own gain and pole (see the next note), with the photodiode's node as a state of its own.

## The second bandwidth expression read 12 % high at every code

Seen in the relief bench at tt (schematic, first cut): with the photodiode's 100 Ohm and 8 pF, a one-pole L(s) and a one-pole Ga(s) added to the expression, it still read 12 % above the measured bandwidth at code 0 and 17 % at code 15.
Cause: Cp was read at 5 MHz from the input admittance, where the forward path's lag already shows as a negative capacitance of about L0/(2 pi f_L Rf), near 1 pF. The one-pole L(s) then counted that lag a second time. A one-pole fit of stage B also had too little phase in the band (8.0 degrees at 35 MHz against 6.6 from its -3 dB point), because the cascode's source adds a second pole.
Fix: the lag's share at 5 MHz is taken out of Cp before it goes into the expression, and stage B is two measured sections (input device into the cascode's source, and cascode into node b), each with its own gain and pole, beside the buffer and stage A. The expression then agreed within 7.0 % at every code and corner on the schematic.

## Stage B's gain followed the supply and the temperature

Seen over the crossings of the first cut (schematic): Ga ran from 22.5 (ff, 1.7 V, 85 C, low passives) to 38.0 (tt, 1.9 V, -20 C, high passives), and stage B's gain B alone from 16.7 to 24.9 once the reference was changed.
Cause: about half of the input device's current came through RL, as (vdd - b)/RL, which follows the supply and both threshold drops that set b. The reference's gm device was also a regular nfet_01v8 at another density, so the bleed's current did not set the input's gm.
Fix: a mirror returns a copy of RL's DC current out of the cascode's source, so the input carries the bleed alone. The reference's gm device is a 1/50 copy of the input (same device, length and density) and its gm resistor is three units of RL's 5.73 um poly.

## The new reference ran 30 % low at ss, 1.7 V, -20 C

Seen in a scratch operating-point run (schematic): the degenerated side's drain sat at 0.24 V against the diode's 0.64 V.
Cause: the short nfet_01v8_lvt's threshold moves with its drain voltage, so the two sides of the beta multiplier no longer matched.
Fix: two level diodes hold the degenerated device's drain at the reference diode's level.

## Stage A's gain fell at the fast, hot end

Seen at ff, 1.7 V, 85 C with low passives (schematic): A' dropped to 1.20 against RL/RS = 2, and at L = 0.15 it sat about 20 % under the resistor ratio at every corner.
Cause: stage A's current followed the now temperature-dependent bias up to 0.78 mA, which left XMA with about 50 mV of Vds. At L = 0.15 its output conductance also fed back through RS.
Fix: lower density with a larger RS, and L = 0.3 for XMA.

## The bank could not hold r below 0.6 with Ga of 30 to 40

Seen in the relief bench (schematic): with Ga above 30, the 15 units of the four bits alone took code 15 at tt_cold_high to an input capacitance of 0.78 pF, r about 0.9, even with no fixed units.
Cause: the bank's step is the 2 um unit of the plan (9.3 fF typical), so with the unit kept only Ga could scale the relief down.
Fix: A' = RL/RS = 1, for Ga near 20, with 4 fixed units. The top code then keeps r at 0.59 with high cap and the highest Ga.

## Stage B lost up to 23 % of its signal current at the cascode's source

Seen in the relief bench's stage gains (schematic): the gain from the input to node x fell at the fast, hot corners.
Cause: the input device's output conductance grows with its current and takes signal current from the cascode, which carries only RL's current.
Fix: the input is 800 um at L = 0.18 and the cascode L = 0.3, which cut the loss to 13 % at the same gate capacitance.

## A low-frequency shelf in the transimpedance

Seen in the trim bench (schematic): 0.21 dB more transimpedance at 0.1 MHz than at 1 MHz, read as peaking.
Cause: the gate filters of the RL current return had corners near 500 kHz, so the return followed the signal below that.
Fix: 500 um filter resistors of 0.35 um poly, for 0.07 dB.

## Layout: risers shorted rails of different rows

Seen in the first LVS runs of the drawn core: vdd, vss, out and pbias merged, then a shorted to vss, then x to ncas.
Cause: metal3 risers from the rows above and below a channel overlapped over the channel, and fixed-unit and dummy tracks of the bank shared a height.
Fix: each channel is split into rails for the row below and rails for the row above, every bottom-plate net of the bank has a track height of its own, and the risers were moved apart.

## Layout: the bank's MIM rules

Seen in the first DRC runs of the drawn core: capm.2b and capm.11 (spacing of bottom plates and of the MIM to unrelated metal3), and via3 rules where metal4 was painted over a top plate.
Cause: the units were placed at the generator's own pitch, and the top plates were strapped on metal4 directly.
Fix: a unit pitch of 5.2 by 3.7 um with the top-plate exits 2 um below each capacitor, and via4 placed beside each plate on a metal4 extension.

## Probes lost in the extracted core

Seen in the relief and top benches on the extracted core: "no such vector" for stage B's inner node.
Cause: the extracted core is flat, so the net x of instance xb is the core's own net xb_x.
Fix: the benches probe xb_x.

## The self-test's decision edges sat up to 50 mV from the thresholds

Seen in the first runs of the edges bench (schematic, no mismatch): the low and high edges, referred to the step at out, were 216.6 and 367.4 mV at tt and 259.5 and 420.2 mV at ff_hot, against 210 and 390 mV.
Cause: the comparator's kickback. Between strobes the StrongARM's 32/1 input pair is off, and when the strobe rises its tail swings by about 0.7 V in half a nanosecond. Through the pair's gate capacitance this kicked inp up by 217 mV and inm by 237 mV at ff_hot. The far plates of the sampling capacitors are behind switches of a few kOhm, and the threshold side also has its 1 kOhm, so during the decision they rose with the kick (far_thr by 206 mV, far_out by 177 mV), and the difference landed on the comparator as an error. The sampled levels themselves were right: just before the strobe, inp - inm was 0.76 times the step's excess over 210 mV within 0.1 mV.
Fix: a continuous preamplifier ahead of a smaller StrongARM, enabled by inject. Its input pair stays biased through the whole test, so nothing switches at the sampling capacitors during a decision. The edges then sat within 2.1 mV of the thresholds at all five corners.

## The first preamplifier left 7 mV of edge spread at ss_cold

Seen in the edges bench with 8 mismatch samples (schematic): the row held with 11.6 mV at worst, but the edges spread with a sigma of 6.1 to 6.9 mV at ss_cold, so three sigma did not fit the 20 mV budget. The comparator bench gave 5.3 mV of input-referred offset sigma there.
Cause: the first preamplifier had a resistor tail and 20 kOhm loads, and its gain fell to 1.7 at ss_cold, where the tail current is lowest. The latch's own offset then came through nearly undivided. The kit also gives pfet_01v8_lvt about twice the Vth mismatch of pfet_01v8 (10.9 against 5.9 mV um), so the 32/1 pair alone gave about 4 mV.
Fix: the tail is a mirror from a resistor reference, the loads are 36 kOhm for a gain of 5 to 6, the pair is 64/1 and the latch's pair 16/1. The comparator bench then gave 2.7 mV of offset sigma at ss_cold, and the edges bench's 40 samples over the five corners stayed within 4.6 mV of the thresholds.

## The end of the self-test left the comparator's inputs below ground

Seen at tt in the top bench of the first cut (schematic): after the last strobe, inp settled at -215 mV and the far plate on the out side at -175 mV, which forward-biases the junctions of the reset switches.
Cause: the strobe, inject and the out switch all changed on the same clock edge. The kick of the StrongARM's input pair as it reset landed on inputs whose far plates were already floating.
Fix: the preamplifier takes the StrongARM's pair off the sampling capacitors, and with it alone inp's least level was already 391 mV at tt. The sequencer also keeps inject and sel_hi for one cycle after the last strobe, so both far plates are still driven while the comparator resets. The top bench prints the least level of inp, inm and both far plates over the run, and with both changes these stay at 389 mV or above at every corner and in every mismatch sample.

## The model's rising noise came out near zero

Seen when the model bench first integrated the model's output noise: the part of the input noise that rises with frequency was missing.
Cause: the model took the difference of successive samples of a white sequence without dividing by the time step, so the rising density came out as (K f DT)^2 in place of (K f)^2.
Fix: the difference is divided by DT, as the model's own comment says. A 10 us dark run of the model then gave 0.605 mV rms at out against 0.604 mV from the fitted density.

## The receiver bench ran every corner at code 0

Seen in the first run with `--at code=2`: the deck's run file held signoff's `.param code=2.0` followed by the deck's own default `.param code=0`, and ngspice keeps the last one.
Cause: a default for a parameter in the deck overrides the value that the run sets.
Fix: the receiver deck has no default for code, so a run without `--at code=N` fails, and make characterise passes each corner's trimmed code.

## The self-test plot showed pass flat at zero

Seen in the first self-test plot from the top bench: pass never rose, although the bench printed pass = 1.
Cause: the top bench's `let pass = ...` replaces the pass vector with one value, and the waveform file was written after it.
Fix: the top bench writes out, inject and pass right after the transient, and the plot generator refuses a waveform cut to one value.

## The extracted test mirror settled in 35 ns

Seen in the mirror's step bench on its first extracted layout: the test current settled in 34.6 ns against 4.1 ns on the schematic.
Cause: the inject_on rail ran beside the iref rail with 8.3 fF between them. Each edge of inject kicked the cascode bias, and through Rb that reached the mirror's gate, which carries about 5 pF.
Fix: a vss rail runs between the bias rails and the inject rails. The coupling fell to 0.7 fF and the step settles in 6.5 ns.

## Bias devices reached their nets only through the substrate

Seen in the bias block's first LVS.
Cause: a strap to a device's ring stopped at the edge of its box and missed the ring's metal1 by 0.025 um. Where abutted rings had different heights, contacts also came too close.
Fix: ring straps run 0.3 um into the device, and the resistor beside the gm resistor is placed apart with its own tie.

## Sampler capacitors too close

Seen in the sampler's first DRC: the unit array broke the MIM spacing rules (capm.2b and capm.11), and the metal4 and metal5 above the plates broke their wide-metal spacing.
Cause: the array was laid on the pitch of the core's 2 um units, which is too tight for 5 um units and their via4 pads.
Fix: the outer column pitch is 6.7 um with a 4.2 um channel in the middle, the row pitch 7.5 um, and the metal5 bars 3.4 um apart.

## The comparator's tail shorted to vdd

Seen in the comparator's first LVS.
Cause: for nf=2 at l=0.15 the kit's generator puts the second gate contact above the fingers even when asked for none there, so the gate bar below shorted the tail device's gate and drain.
Fix: the tail is one finger, and the row helper now stops with an error on any gate contact above the fingers.

## The comparator's preamplifier dummies were kept by LVS

Seen in the comparator's LVS, which counted the pair's end fingers as a device.
Cause: the dummies had their gates on vdd and their diffusion on pre_tail, so they were not shorted devices.
Fix: each dummy's gate, source and drain are all on pre_tail.

## 6 mV of systematic offset in the extracted comparator

Seen in the comparator's offset bench on its first extracted layout: 6.1 mV where the schematic gives none.
Cause: the latch nodes had unequal wiring (about 20 um of latch gate track against 12 um), and latch_m ran beside reset and q where latch_p did not.
Fix: the NOR latch is mirrored about the comparator's axis, the latch tracks sit at shared heights and vss tracks shield them. The offset fell to -0.47 mV, inside the search's step.

## Metal5 spacing at the top's supply trunks

Seen in Magic's and KLayout's DRC of the first tia_afe: m5.2 (1.6 um) at two places.
Cause: the vdd trunk ended 1.58 um from the sampler's own metal5, which starts 0.6 um inside its edge, and the cf lines at a 3.2 um pitch left 1.56 um beside each via4's 1.68 um metal5 pad.
Fix: the lanes column right of the core is 0.6 um wider, and the cf lines are on a 3.3 um pitch.

## The gate strap ran above the mirror's inject line

Seen in the first extraction of tia_afe: gate coupled 0.085 fF to the test mirror's inject_b and 0.13 fF to its steering node.
Cause: the strap from the core's gate pin to the left edge ran in the channel 1.8 um above the mirror's clocked inject_b line.
Fix: gate leaves the core under the core's vss rail, which shields it. The coupling fell to 0.031 and 0.076 fF.

## Magic's port command hidden by a script proc

`port make` failed with a wrong-number-of-arguments error in the top's script.
Cause: a helper proc of the script was named `port`, which replaced Magic's own command.
Fix: the helper is named `terminal`.

## The LEF macro was named after its path

The first LEF abstract of tia_afe had MACRO build/layout/tia_afe.
Cause: `lef write` with a path, run after `save` with a path, takes the cell's name from the path that save gave it.
Fix: the LEF is written before the cell is saved.

## Command benches read tia_afe twice

ngspice warned "redefinition of .subckt tia_afe, ignored" in the trim, model and return benches once tia_afe was their cell.
Cause: benches/frontend.spice included spice/tia_afe.spice, and the command benches also include signoff's netlist, so whichever copy came first was simulated.
Fix: frontend.spice no longer includes tia_afe. The decks that need it include it themselves, where signoff replaces it, and the command benches take it from signoff's netlist only.

## The model bench failed on the schematic

The model bench stopped on the front end's schematic: the buffer's out over b never fell 3 dB below 30 GHz, so it had no pole to report.
Cause: with no wiring on out the schematic's buffer has no pole inside the sweep.
Fix: on the schematic alone the buffer's pole is placed at the sweep's end, and the parameter table says so. The extracted path is unchanged and fails as before when a pole is missing.

## The top could not be built around a shorter core

The planted fault that draws stage B's load at half length stopped `make layout` at the top: "no room for out between the sampler and the bias block". A first mend then shorted pbias to vss in that build, and the fault's trim run gave 51 MHz with no change over the codes.
Cause: the bias block is placed with its pbias level with the core's, so a core about 11 um shorter brought it down onto out's channel. Placed on the channel instead, its vss strap crossed the column at the level of the core's pbias strap.
Fix: the bias block sits on out's channel when the level would be lower, and pbias then jogs up on metal3 beside out's lane, left of the supply trunks and clear of the bias block's straps. The nominal layout is unchanged, and the fault's only mismatch is the resistor it means (trim at tt: 32.9 MHz at the best code, so the bandwidth row is missed).

## The start-up bench lost its net under a layout fault

The start-up fault was not caught in the first CI run of the whole front end: the bench stopped with "net xbias_nsrc does not appear in tia_afe".
Cause: when the layout does not match the schematic, signoff names the extracted nets by the top cell's labels alone, and the reference branch's source net had none.
Fix: tia_bias labels its nsrc track, and the top cell labels that point xbias_nsrc, the name that the matched extraction gives it, so the ammeter is inserted in both cases. Under the fault the bench reads 0 uA at tt.

## The integrator's mirrors were the loudest part of the front end

The ambient block's first try gave 64 nA of input noise at tt with 200 uA cancelled, against 25 nA.
Cause: the integrator's mirror noise currents land on the hold capacitor whatever the pair's gm, and the first mirrors were small NMOS devices with a large flicker noise.
Fix: each NMOS mirror is two devices of L = 20 in series, the PMOS mirror is at L = 20, and the hold capacitor went from 92 pF to about 200 pF with the tail doubled to keep the slew rate.

## The gate could not rise far enough to turn the source off

At tt the first cut's gate stopped near 1.52 V, the lvt source still carried 0.5 uA in the dark, and out sat 5 mV low. At ff_hot the source carried 8 uA at the integrator's highest level, out sat 17 mV low, and after a step of light back to zero the source never came within 1 uA of it.
Cause: an lvt PMOS of W = 120 um at 85 C conducts microamps at 0.25 V of Vsg, and the integrator's output cannot get closer than that to vdd at its bias.
Fix: a keeper of about 4 uA from in to vss runs while the block is on, so the loop always holds the source at a few microamps, where it still has gain. The lvt source stays, because a regular PMOS would need 0.2 V more of gate drive at 200 uA, which ss_cold at 1.7 V does not have.

## The first keeper added 10 nA

A keeper transistor on nbias brought the input noise at ff_hot from 28 to 31 nA.
Cause: the bias line's noise and the small device's flicker noise go straight into in.
Fix: the keeper is a resistor of about 155 kOhm (eight units of the sense resistors' poly), which adds about 2 nA.

## An xhigh_po keeper gave a false operating point

With the keeper in res_xhigh_po, the operating point at ss_cold with the block off put in at -1.28 V and 4.9 mA into the block.
Cause: not found; the same keeper in res_high_po converges to the right point at every corner.
Fix: the keeper uses the same res_high_po units as the sense resistors.

## The NMOS mirror left saturation at 200 uA and ss_cold

At ss_cold with 200 uA cancelled, the gate sat at 0.14 V, the integrator's NMOS output device was in triode, the loop's gain fell to about 20, and out sat 13.9 mV above its dark level.
Cause: the stacked mirror devices were 4 um wide, which left them a Vdsat of about 0.3 V.
Fix: the mirror devices are 8 um wide. out now sits about 7 mV above its dark level there on the schematic.

## Opening the hold kicked the input

Cutting the integrator's tail at the start of the self-test kicked the pair's gates, and through the 60 kOhm sense resistor that put 0.3 uA and 3 mV on in and out as the self-test began.
Cause: the sense resistors stayed connected to the pair while it was held.
Fix: the sense switches open on run, so the pair is cut from in and out whenever the loop is held or off.

## The source leaked with the block off

With dc_en low the lvt source at L = 0.5 leaked 0.63 uA at ff_hot, which moved out by 6 mV.
Cause: short-channel leakage at Vsg = 0 and 85 C.
Fix: the source is drawn at L = 1, which leaks tens of nA.

## The varactor stopped ngspice

A cap_var_lvt hold capacitor stopped ngspice at the operating point with "out of range for cosh".
Fix: the hold capacitor is a pfet_01v8_lvt with its source, drain and body on vdd.

## Noise and loop runs in one ngspice deck lost the noise plots

The ambient bench's noise analysis, run after the loop's AC sweeps in the same ngspice session, left no plot named noise1.
Cause: not found; the same command in a deck of its own writes both plots.
Fix: the noise runs in its own ngspice run.

## A self-test from power-up failed with the clock running from the start

With dc_en and test_en high from power-up and the bench clock running from the ramp, pass stayed low at tt, with dc_en high or low.
Cause: out comes down to its dark level about 2 us after a 100 ns ramp at tt and about 5 us at ss_cold, while the sequence samples the dark level two clocks after its first edge. A first fix that started the clock 3 us after the ramp still failed at ss_cold in CI.
Fix: the start-up bench starts the clock 10 us after the ramp, and the datasheet asks for the first clock edge at least 10 us after the supply is up when test_en is high from power-up.

## The ambient block's layout shorted three nets

The first LVS of tia_dcc merged sensein, senseout and biasdown.
Cause: metal3 jumpers from different rows landed 0.35 um apart with overlapping heights.
Fix: each jumper moves right until it clears every jumper whose channels it shares.

## Magic spun on a jumper test

Building tia_dcc ran for 40 CPU minutes without ending.
Cause: the clearance test compared x + 0.8 - x with 0.8 in floating point and never passed.
Fix: the threshold is 0.79.

## Contacts at the hold capacitor's seams broke DRC

mcon and metal1 spacing failed where the abutted capacitor units' ring contacts met.
Fix: the units' right-ring contacts are left out, and every unit's ring reaches vdd through its bottom ring.

## The model's corner was 11.6 % high

The behavioural model's high-pass corner at 200 uA was 37.3 kHz against the transistors' 33.4 kHz.
Cause: the integrator's output lags by about 30 mrad at 10 kHz, from the poles of its mirrors, which the model left out.
Fix: the model gives the integrator one pole, from its phase measured on the block at 10 kHz.

## The off block added 0.206 pF at in once drawn

The ambient bench measured 0.206 pF added at in with dc_en low on the extracted front end at tt, against 0.034 pF on the schematic and the 0.2 pF budget, and the trimmed bandwidth at tt fell from 42.5 to 40.7 MHz.
Cause: the in side's sense and keeper nets ran beside the out side's (ri3 beside ro1, keep beside senseout, sensein beside senseout), about 15 fF in all, and the TIA multiplies a coupling from in to out by about 15.
Fix: a vss unit between the in side and the out side of the resistor row, vss tracks and wires between their tracks and jumpers, and the source at the top of its row so that in's stripes run a shorter way beside srcdeg. The coupling is 0.28 fF, the bench reads 0.097 pF at worst, and the trimmed bandwidth at tt is 41.3 MHz (CI run of cf0284c); the rest of its fall from 42.5 MHz was not traced, and the worst corner, ss_cold, moved from 40.19 to 40.27 MHz.

## The hold-switch fault stopped its bench instead of failing a row

In the first CI run with the planted hold-switch fault, the ambient bench exited with "response stays above the -3 dB level down to 10.0 Hz", so signoff found no figure and the fault counted as missed.
Cause: a loop that cancels nothing has no high-pass corner and no unity crossing, and the bench failed as a whole when either was missing.
Fix: the bench prints each figure that it can measure and names the ones that it cannot, which then fail their rows. Under the fault dc_cancel reads 627 mV at tt.
