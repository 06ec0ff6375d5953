# TIA front end datasheet

The front end turns the photocurrent of a 1 mm PIN photodiode into a single-ended voltage for the limiting amplifier of a plastic-optical-fibre receiver. It gives about 10 kOhm of transimpedance over at least 35 MHz, and a self-test lets a tester check the transimpedance path without light.

## How it works

The photodiode puts about 9 pF on the input, which a plain shunt-feedback stage can't drive to 35 MHz with 10 kOhm. We use the capacitance-relieved TIA ("The capacitance-relieved TIA for large-area integrated photodiodes", Analog Integrated Circuits and Signal Processing, section 3.2). The outer loop is the usual one: stage B (an inverting cascoded common-source stage) and a source follower drive out, and Rf (about 10.3 kOhm) feeds it back to the input, so the midband transimpedance is Rf L0/(1 + L0) with a loop gain L0 near 24. Inside it, stage A inverts stage B's output, which gives node a a copy of the input with a positive gain Ga near 20. A small trimmed capacitor Cf from a to the input then draws the current that the input capacitance would have drawn, so the input sees Cp + Cf(1 - Ga) instead of Cp + Cf.

For example, at tt the relief bench measures Cp = 7.74 pF at code 0, where Cf is 37 fF and Ga is 19.6, so the input sees 7.19 pF and the bandwidth is 42.5 MHz. At code 15 (Cf = 176 fF) the input sees 4.22 pF and the bandwidth is 65.1 MHz. These figures are from the relief bench at tt in the CI run of commit ad86e65 on a clean clone, with the front end extracted whole. The relief multiplies any coupling from the input to node a by Ga - 1, so Cf is a bank of MIM units that a 4-bit code trims for each part.

Light raises the output. In the dark, out sits at the input's level, the Vgs of stage B's input device: 0.620 V at tt, 0.666 V at ss_cold, 0.577 V at ff_hot, 0.558 V at ff_hot_high and 0.642 V at tt_cold_high (top bench, same run, front end extracted whole).

## Key parameters

Supply 1.7 to 1.9 V and temperature -20 to 85 C. The least and greatest values are over the five corners below, with the front end extracted whole from its layout.

<!-- keys of tia: begin (written by doc/keys.tcl) -->
| Parameter | Least | Typical (tt) | Greatest | Unit |
|---|---|---|---|---|
| Transimpedance before trim (code 8) | 8.748 | 9.888 | 11.66 | kOhm |
| Bandwidth at the trimmed code | 40.27 | 41.31 | 44.77 | MHz |
| Peaking at the trimmed code | 0.009 | 0.027 | 0.048 | dB |
| Input noise, 1 kHz to 35 MHz | 12.01 | 13.29 | 14.68 | nA |
| Supply current |  | 5.083 |  | mA |
| Area of the front end | | 209587 | | um2 |
<!-- keys of tia: end -->

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |
| ff_hot_high | ff | 1.7 V | 85 C | high |
| tt_cold_high | tt | 1.9 V | -20 C | high |

## Pins

| Pin | Direction | Function | Allowed range |
|---|---|---|---|
| vdd, vss | supply | 1.8 V | 1.7 to 1.9 V |
| in | input | photodiode cathode (pad) | photocurrent 0 to the linear range below; the IP sets the DC level (0.56 to 0.67 V) |
| out | output | to the limiting amplifier | load about 150 fF; dark level as above, rising with light |
| clk | input | bench clock | 0 and vdd levels, 20 MHz or slower, because the fast response to the injected step settles in the 8 cycles of inject and settle; a slower clock reads a slightly larger step (see Self-test) |
| iref | input | reference current sunk by the IP | 10 uA; the test step is three times iref, so an error of iref moves the step by the same share |
| thr_com | input | common level of the thresholds | 0.4 V, the only level simulated |
| thr_lo, thr_hi | input | threshold levels | thr_com + 210 mV and thr_com + 390 mV |
| test_en | input | high runs the self-test, low holds the sequencer in reset (asynchronous) | 0 and vdd levels; low while the supply comes up |
| cf[3:0] | input | static Cf trim code | 0 and vdd levels, every code 0 to 15 |
| dc_en | input | static, high cancels the DC photocurrent (ambient light and the signal's average) | 0 and vdd levels; up to 200 uA of DC photocurrent |
| pass | output | self-test result | valid once the sequence is done and while test_en stays high |

## Electrical characteristics

Each table in this section is written by a generator from the run that it names, so a figure can't drift from its run. A corner's column holds the worst of its mismatch samples where a row has them.

The whole front end, from `signoff run signoff/tia.toml` inside `.ci/run` on a clean clone of cf0284c, with the front end extracted whole. Rows other than the ambient-light block's run with dc_en low. Figures in the text that name the run of ad86e65 were measured before the ambient-light block was added. The locked rows moved little since (for example the worst bandwidth from 40.19 to 40.27 MHz and the worst noise from 14.57 to 14.68 nA):

<!-- results of tia: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 8.0, at most 12.0 kOhm | 9.888 | 10.95 | 8.748 | 11.66 | 11.06 | 11.66 | front end extracted whole | met |
| bandwidth | at least 35.0 MHz | 41.31 | 40.27 | 44.77 | 40.89 | 42.58 | 40.27 | front end extracted whole | met |
| peaking | at most 1.5 dB | 0.027 | 0.014 | 0.048 | 0.009 | 0.01 | 0.048 | front end extracted whole | met |
| noise | at most 70.0 nA | 13.29 | 12.2 | 14.68 | 14.64 | 12.01 | 14.68 | front end extracted whole | met |
| phase_margin | at least 45.0 deg | 68.78 | 65.13 | 73.31 | 63.88 | 61.7 | 61.7 | front end extracted whole | met |
| supply_current | at most 10.0 mA | 5.083 | | | | | 5.083 | front end extracted whole | met |
| selftest_match | at most 3.0 % | 0.3281 | 0.9822 | 0.3397 | 0.6104 | 0.6103 | 0.9822 | front end extracted whole | met |
| selftest_pass | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| function_typical | at least 1.0 | 1 | | | | | 1 | front end extracted whole | met |
| function_corners | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| startup | at least 5.0 uA | 19.21 | 13.39 | 28.03 | 20.38 | 14.6 | 13.39 | front end extracted whole | met |
| relief_cin | at least 0.0, at most 10.0 % | 2.861 | 2.875 | 2.577 | 3.408 | 4.463 | 4.463 | front end extracted whole | met |
| relief_bw | at least 0.0, at most 20.0 % | 3.38 | 2.725 | 4.872 | 4.719 | 5.435 | 5.435 | front end extracted whole | met |
| model_agreement | at least 0.0, at most 10.0 % | 1.323 | | | | | 1.323 | model against the extracted front end | met |
| eye | at least 70.0 % | 73.26 | | | | | 73.26 | model | met, stretch |
| logic_bench | at most 0.0 | 0 | | | | | 0 | RTL with the model | met |
| logic_reset | at most 0.0 | 0 | | | | | 0 | RTL with the model | met |
| flow_setup | at least 0.0 ns | 4.986 | | | | | 4.986 | sequencer placed and routed | met |
| flow_hold | at least 0.0 ns | 0.1202 | | | | | 0.1202 | sequencer placed and routed | met |
| flow_violations | at most 0.0 | 0 | | | | | 0 | sequencer placed and routed | met |
| selftest_edges | at most 20.0 mV | 6.119 | 5.843 | 7.176 | 6.57 | 5.508 | 7.176 | front end extracted whole | met |
| return_loop | at least 20.0 dB | 31.86 | 31.31 | 32.63 | 32.33 | 32.28 | 31.31 | front end extracted whole | met |
| dc_cancel | at least -10.0, at most 10.0 mV | 1.314 | 7.609 | 2.457 | 5.393 | 1.829 | 7.609 | front end extracted whole | met |
| dc_highpass | at most 100.0 kHz | 30.55 | 25.21 | 29.38 | 25.04 | 29.96 | 30.55 | front end extracted whole | met |
| dc_settling | at most 100.0 us | 57.38 | 85.05 | 59.25 | 72.24 | 83.53 | 85.05 | front end extracted whole | met |
| dc_loop_margin | at least 60.0 deg | 81.41 | 81.84 | 82.79 | 82.44 | 81.38 | 81.38 | front end extracted whole | met |
| dc_noise | at most 25.0 nA | 23.62 | 18.5 | 27.81 | 22.99 | 20.07 | 27.81 | front end extracted whole | missed |
| dc_selftest_pass | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| dc_selftest_match | at most 3.0 % | 0.9787 | 1.637 | 1.014 | 1.826 | 1.116 | 1.826 | front end extracted whole | met |
| dc_droop | at most 0.1 uA | 0.0203 | 0.0251 | 0.0704 | 0.077 | 0.0164 | 0.077 | front end extracted whole | met |
| dc_function | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| dc_startup | at least 5.0 uA | 19.21 | 13.39 | 28.03 | 20.38 | 14.6 | 13.39 | front end extracted whole | met |
| dc_startup_pass | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| dc_off_capacitance | at most 0.2 pF | 0.0925 | 0.0966 | 0.0881 | 0.0918 | 0.0931 | 0.0966 | front end extracted whole | met |
| model_highpass | at least 0.0, at most 10.0 % | 0.002 | | | | | 0.002 | front end extracted whole | met |
<!-- results of tia: end -->

The front end as one block, from `signoff run signoff/tia_afe.toml` in the same run: the self-test step at out on the block alone, and the extracted coupling at the input that the relief and stage B multiply. in to a counts the wiring only, because the fringe between the fixed bank units' own plates is part of the fixed Cf. The switched nets are the self-test's control pins, their buffered copies inside the blocks and the comparator's latch, and 0.2 fF is 1 mV held at out, a twentieth of the self-test's edge budget.

<!-- results of tia_afe: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| afe_selftest_step | at least 240.0, at most 360.0 mV | 305.4 | 337.9 | 270.1 | 359.5 | 341.1 | 359.5 | extracted | met |
| in_a_wiring | at most 1.0 fF | 0.3198 | | | | | 0.3198 | extracted | met |
| in_gate_b | at most 2.0 fF | 0 | | | | | 0 | extracted | met |
| switched_coupling | at most 0.2 fF | 0.0728 | | | | | 0.0728 | extracted | met |
<!-- results of tia_afe: end -->

The core alone, from `signoff run signoff/tia_core.toml` in the same run:

<!-- results of tia_core: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| core_transimpedance | at least 8.0, at most 12.0 kOhm | 9.891 | 10.96 | 8.75 | 11.66 | 11.06 | 11.66 | extracted | met |
<!-- results of tia_core: end -->

Each of the other drawn blocks alone, from its own configuration in the same run:

<!-- results of tia_bias: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| bias_reference | at least 11.6, at most 31.5 uA | 19.06 | 12.83 | 28.6 | 21.28 | 14.35 | 28.6 | extracted | met |
<!-- results of tia_bias: end -->

<!-- results of st_inject: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| inject_step | at most 1.0 % | 0.8038 | 0.8974 | 0.7087 | 0.713 | 0.8948 | 0.8974 | extracted | met |
<!-- results of st_inject: end -->

<!-- results of st_sampler: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| sampler_edge_error | at most 5.0 mV | 0.6073 | 0.5338 | 0.7332 | 0.591 | 0.5294 | 0.7332 | extracted | met |
<!-- results of st_sampler: end -->

<!-- results of st_comparator: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| comparator_offset | at least -30.0, at most 30.0 mV | -6.794 | -7.009 | -7.083 | -6.73 | -5.658 | -7.083 | extracted | met |
<!-- results of st_comparator: end -->

<!-- results of tia_dcc: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| dcc_reach | at least 220.0 uA | 303 | 230.4 | 380.6 | 246.4 | 296.1 | 230.4 | extracted | met |
<!-- results of tia_dcc: end -->



The plots in this datasheet are drawn by `make plots` from the runs that doc/plots/README.md names.

![Transimpedance at each corner's trimmed code](plots/response.png)

![Input-referred noise density at each corner's trimmed code](plots/noise.png)

## Cf trim

The code on cf[3:0] adds 0 to 15 units of about 9.3 fF to 4 fixed units in the relief capacitor. A higher code relieves more of the input capacitance, so the bandwidth rises with the code and the phase margin falls. Every code from 0 to 15 is allowed, because the phase margin row holds every code at every corner with mismatch.

The trim rule picks the lowest code that gives at least 40 MHz with at most 1.0 dB of peaking. If no code does, it takes the code of largest bandwidth with at most 1.5 dB of peaking. The trim bench applies this rule at each corner, and the bandwidth, peaking and noise figures belong to the code that it chose. In the same CI run:

<!-- figures of trim: begin (written by doc/figures.tcl) -->
| Figure | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|
| Trimmed Cf code | 0 | 3 | 0 | 3 | 0 |
| Bandwidth (MHz) | 41.31 | 40.27 | 44.77 | 40.89 | 42.58 |
| Peaking (dB) | 0.027 | 0.014 | 0.048 | 0.009 | 0.01 |
| Input noise, 1 kHz to 35 MHz (nA) | 13.29 | 12.2 | 14.68 | 14.64 | 12.01 |
<!-- figures of trim: end -->

## Self-test

With test_en high, the sequencer runs 18 cycles of clk after a two-cycle reset release:

| Step | Cycles | Asserted |
|---|---|---|
| Sample the dark output | 4 | sample |
| Hold | 1 | none |
| Inject and settle | 8 | inject |
| Low threshold | 2 | inject, sel_lo, strobe in the second cycle |
| High threshold | 2 | inject, sel_hi, strobe in the second cycle |
| End | 1 | inject, sel_hi, and pass once it is set |
| Done | until test_en falls | pass, if set |

The mirror sinks 30 uA (three times iref) from the input, which raises the output by about 300 mV (296 mV at tt in the top bench of the CI run of ad86e65, front end extracted whole). pass is set at the edge that ends the high strobe's cycle, when the step is above 210 mV and below 390 mV, so it is valid from the end cycle on. The step is 30 uA times the transimpedance, so a front end whose transimpedance is off by more than 30% fails the self-test.

The self-test covers the midband transimpedance of the whole path: the photodiode input, stage B, the buffer and Rf. It does not check the bandwidth, the Cf bank or the relief loop, because the step is judged after its fast response has settled, which the 8 cycles of inject and settle (400 ns at 20 MHz) allow for. The front end's response also has a small slow part that lasts several microseconds, and a read at 20 MHz leaves most of it out. pass is cleared as soon as test_en falls, so a tester must read pass before it drops test_en.

The match row (selftest_match, and dc_selftest_match with dc_en high) compares the step over 30 uA with the midband transimpedance: the change of out for a 2 uA photocurrent step, read 449 ns after the step in the top bench and 489 ns after it in top_dc, close to the 395 ns after inject rises at which the step itself is read. A static reference (the change of out's DC level for a steady photocurrent), or one read microseconds after its step, is higher by the response's slow part and can put the match outside 3%.

The comparator's preamplifier is enabled by inject, so it draws current only while the step is on. The end cycle keeps both sampling capacitors driven while the comparator resets after the last strobe. Between self-tests the comparator's inputs float, and after power-up its latch holds either state. In a run of the start-up deck at tt (front end extracted whole, commit d1e57b4) inp and inm sat at 1.58 and 0.89 V 150 us after a 100 ns supply ramp and at 1.40 and 0.76 V after a 100 us ramp, and comp came up low after the first and high after the second. Both are set again by the sample step and the first strobe, so neither reaches pass.

![Self-test at tt](plots/selftest.png)

The decision edges, referred to the step at out, are found by the edges bench, which adds a photocurrent during inject and bisects on it with the whole analog top in the loop:

| Corner | Low edge, mean and sigma (mV) | Low edge, range (mV) | High edge, mean and sigma (mV) | High edge, range (mV) |
|---|---|---|---|---|
| tt | 208.3, 2.8 | 204.1 to 211.9 | 388.4, 3.0 | 383.8 to 392.2 |
| ss_cold | 209.1, 3.5 | 203.9 to 214.5 | 389.2, 3.6 | 383.8 to 394.6 |
| ff_hot | 207.7, 3.1 | 202.8 to 211.3 | 387.6, 3.2 | 382.6 to 391.4 |
| ff_hot_high | 207.9, 3.0 | 203.5 to 212.3 | 388.1, 3.2 | 383.6 to 392.6 |
| tt_cold_high | 208.8, 2.7 | 204.7 to 211.7 | 388.8, 2.7 | 384.8 to 392.2 |

These come from the edges bench's 8 mismatch samples at each corner in the CI run of ad86e65, with the front end extracted whole, and the selftest_edges row gives the worst distance of an edge from its threshold (8.4 mV at ff_hot). Eight samples give only a rough sigma. Both edges sit about 3.1 mV below their thresholds on average, where they sat 1.7 mV below with each block extracted on its own (the run of 5bb37dc), so the top's straps between the sampler and the comparator add about 1.4 mV. The block runs point at the extracted sampler's 11 fF between inp and inm and the 0.7 fF of imbalance on the comparator's inputs, but the share of each, and of the straps, was not measured. The spread of the edges is 3.2 to 3.4 mV at each corner (one standard deviation of its 16 edges), so three times the spread with the systematic 3.1 mV is about 13 mV, inside the 20 mV that the row allows. The other 10 mV of the 30 mV between the step of a part at the specification's limits (240 to 360 mV) and each threshold is left for the error of the injected current.

## Ambient-light cancellation

A receiver in a room sees ambient light, and the average of its own signal, as a DC photocurrent. Without help, out rises by Z0 times that current, and 45 uA already compresses the front end by 1 dB at ss_cold. With dc_en high, the ambient-light block (tia_dcc) cancels it. An integrator senses out - in through resistors of Rf's poly (about 55 kOhm from in and 18 kOhm from out) into a large pfet_01v8_lvt pair, and charges a hold capacitor of about 200 pF that sits on vdd. The capacitor's voltage is the gate of a PMOS source, degenerated by about 3.1 kOhm, which feeds current from vdd into in. The loop settles where no current flows in Rf, so out's average returns to in's level, which is the dark level, whatever the DC photocurrent. A keeper of about 4 uA from in runs with the block, because at ff_hot the lvt source cannot be turned fully off, and the loop then holds the source at a few microamps instead.

The loop gives the transimpedance a high-pass corner near 30 kHz at 200 uA and lower at small currents (25 to 30.5 kHz worst over the currents at each corner, ambient bench, CI run of cf0284c, front end extracted whole). A 100 Mb/s PRBS7 pattern has no content below about 400 kHz, so the data does not see it. Only DC and slow ambient changes are cancelled: after a step of 200 uA the loop slews for about 50 us, because the source's gate travels about 1 V, and settles within 1 uA in 57 to 85 us (ambient_step bench, same run, extracted).

While test_en is high the integrator is held. Its sense switches open and its output is cut from the hold capacitor, so the source keeps its current and the self-test's 30 uA step is not cancelled. A tester that checks the match in this mode must take the reference named in the self-test section while test_en is still high, after the sequence is done, because with the loop running again the reference would be cancelled. While dc_en is low, or while the bias is starting, the source's gate and the hold capacitor are held at vdd, so the loop never starts from full-on and never winds up on light. test_en must be low while the supply comes up and may rise no sooner than 10 us after the supply is up. The sequencer has no power-on reset: its flip-flops are cleared only while test_en is low, so with test_en high from power-up it starts in an arbitrary state, pass is undefined and a bad part can pass. The 10 us are needed because out is still settling toward its dark level for several microseconds after the supply is up, and the sequence samples that level two clocks after it starts. This holds with dc_en low as well.

With dc_en low the source is off and the sense switches are open, so the block adds only its off capacitance at in (dc_off_capacitance below), and every other row of this datasheet is measured that way.

| Row | What it holds | Bench |
|---|---|---|
| dc_cancel | out's average against its dark level (dc_en low, no light) with 200 uA cancelled | ambient |
| dc_highpass | the high-pass corner, worst over 1, 3, 10, 30, 100 and 200 uA | ambient |
| dc_loop_margin | the loop's phase margin at 1 uA and 200 uA, cut between dcc_hold and dcc_gate | ambient |
| dc_noise | input noise, 1 kHz to 35 MHz, with 200 uA cancelled | ambient |
| dc_off_capacitance | the capacitance that the block adds at in with dc_en low, the larger of 10 and 35 MHz | ambient |
| dc_settling | the source within 1 uA of the photocurrent after a step from 0 to 200 uA and back, the worse direction | ambient_step |
| dc_selftest_pass | pass with 200 uA of ambient in the nominal run and 50 uA in each of 2 mismatch samples | top_dc |
| dc_selftest_match | the match, with the reference taken while the loop is held | top_dc |
| dc_droop | the change of the source's current over the held self-test and its reference | top_dc |
| dc_function | the self-test and a 10 uA PRBS7 pattern at 100 Mb/s over 200 uA of ambient | top_dc |
| dc_startup | the reference current after a 100 ns ramp with dc_en and test_en high from power-up | startup |
| dc_startup_pass | pass after the same ramp, with the clock starting 10 us after it; the run starts the sequencer's flip-flops at 0, as Verilator does, which a chip does not guarantee | startup |

Their figures are in the results table above, from the CI run of cf0284c with the front end extracted whole. The noise row misses at ff_hot, and signoff/pending holds it with its three attempts. At ff_hot the degeneration resistor alone gives 13.3 nA, the bench photodiode's 100 Ohm 10.3 nA, stage B 7.9 nA and the source 7.1 nA, which leaves about 15 nA for the integrator against the 19 nA that it gives. Its mirrors' noise falls only as the square root of the hold capacitor, so the row needs about 1.6 times the capacitor.

Input noise from 1 kHz to 35 MHz in the same run, front end extracted whole. Without the mode it is the trim bench's figure at each corner's trimmed code, and with the mode it is the ambient bench's at code 8 with 200 uA cancelled.

| Corner | dc_en low (nA) | dc_en high, 200 uA (nA) |
|---|---|---|
| tt | 13.29 | 23.62 |
| ss_cold | 12.20 | 18.50 |
| ff_hot | 14.68 | 27.81 |
| ff_hot_high | 14.64 | 22.99 |
| tt_cold_high | 12.01 | 20.07 |

The ambient bench lists the largest noise contributors in its log, by device and net. In the dark with dc_en high, the integrator's finite gain leaves out a few millivolts below its dark level (about 4 mV at tt and 6 mV at ff_hot at 1 uA, from the ambient bench on the schematic of d14a070 while the block was sized), which the self-test's sampled dark level absorbs.

![Ambient steps at tt](plots/ambient.png)

## Receiver characteristics

These go beyond the specification's rows. `make characterise` runs the receiver bench at each corner, at the code that the CI run's trim bench chose for it, with the front end extracted whole. The table below is from `make characterise` after the CI run of ad86e65. Supply gain is the output's response to the supply, in dB. Linear range is the photocurrent at which the DC transimpedance (out over the photocurrent) has fallen 1 dB. The overload is 500 uA for 200 ns with 1 ns edges, and recovery is the time from its end until out is back within 10 mV (1 uA of photocurrent) of its dark level.

<!-- figures of receiver: begin (written by doc/figures.tcl) -->
| Figure | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|
| Supply gain at 1 MHz (dB) | -24.71 | -23.99 | -25.23 | -24.42 | -25.12 |
| Supply gain at 35 MHz (dB) | -1.564 | -0.673 | -2.526 | -0.674 | -1.305 |
| Photocurrent at 1 dB compression (uA) | 69.42 | 45.06 | 99.99 | 59.99 | 68.23 |
| Output swing at 1 dB compression (mV) | 631.3 | 454.6 | 802.9 | 642.4 | 692.9 |
| Output during a 500 uA overload (V) | 1.255 | 1.131 | 1.379 | 1.193 | 1.334 |
| Recovery to 10 mV after the overload (ns) | 135 | 179.6 | 102.6 | 147.4 | 142.9 |
<!-- figures of receiver: end -->

Note that the supply rejection is only what the outer loop gives. A supply ripple reaches node b through stage B's load, and the buffer passes it to out, so below the loop's bandwidth it is divided by 1 + L0 and near 35 MHz it reaches out almost undivided. The supply must therefore be filtered for this block. At tt, 1 mV of supply at 35 MHz is about 0.1 uA of photocurrent.

## Behavioural model

model/tia_model.sv is a real-number model of the front end for Icarus. It steps the node equations of the photodiode, the input, stage B, the buffer and stage A, with the input-referred noise of .noise added to the photocurrent from a seeded generator. In test mode it sinks the mirror's step, holds the sampled dark level, and decides against the two edges above. The model bench takes every parameter from block runs at its corner (each stage measured in place on the front end extracted whole, Rf from its own units, Cf from one MIM unit, Cp from the input's admittance and the noise from .noise), and never from the whole circuit's response. Its bandwidth is then compared with the transistors' in the same run (model_agreement in the results table).

With dc_en high the model also runs the ambient-light loop. The integrator's output current follows -Gm (out - in), limited to its tail current and delayed by one pole, and charges the hold node on which the source's gate sits. The source's current follows a degenerated square law of its gate. The loop is stepped every nanosecond on the mean of out - in, so it costs the fast benches nothing. test_en high holds it, and dc_en low parks the gate at vdd. The model bench measures each part at 200 uA on the front end with the loop cut at the source's gate: the source's current against its gate with in held at its dark level (the law is fitted from 20 to 250 uA), the integrator's transconductance, its phase and its largest output current, and the hold node's capacitance. The -3 dB corner of the model's loop is then compared with the transistors', which is where the front end's response at 200 uA with dc_en high falls 3 dB below its response in the dark with dc_en low (hp_error_pct).

The eye row is the model's 127-bit PRBS7 eye at 100 Mb/s and 2 uA peak, with the noise of .noise. The noise is an estimate from .noise, because ngspice's devices are silent in a transient.

![Model eye at tt](plots/eye.png)

## Layout

The front end is one hard block, tia_afe, 369.7 um wide and 566.9 um high (209587 um2). layout/tia_afe.tcl places the six drawn blocks as cells and draws the straps between them by coordinates, and every figure of this datasheet that says "front end extracted whole" comes from the flat extraction of that layout, with the wiring capacitance of the blocks and of the straps. Each block is drawn by its own Magic script from the kit's device generators, sharing the drawing helpers of layout/draw.tcl.

The floorplan follows the signal. The core holds the left edge, with in and gate. The ambient-light block sits under it, next to in, with its hold capacitor at the block's bottom and no clocked line near it, and the test mirror sits at the bottom left, so that its switch's strap runs up the left edge to in under a vss plate, on which no clocked line runs. The ambient-light block's hold capacitor takes most of its 51600 um2, and it left about 136 by 285 um of the right column empty, between the comparator and the bias block. A column to the right of the core carries the filtered bias lines, out, and the vdd and vss trunks on metal5 to the top edge. The sampler and the comparator sit at the bottom right on out, with their control inputs and comp on the bottom edge toward the sequencer, and the bias block sits above them with its pbias level with the core's. No control line crosses in, gate, a or b. The only lines that leave the core across b's rails or the bank are the static trim lines cf0 to cf3, which add 0.25 to 0.29 fF each to a and 0.50 to 0.57 fF each to b.

| Pin | Edge | Metal | Pin | Edge | Metal |
|---|---|---|---|---|---|
| in | left | metal3 | out | right | metal4 |
| gate | left | metal2 | thr_com, thr_lo, thr_hi | bottom | metal3 |
| iref | left | metal4 | sample, inject, sel_lo, sel_hi, strobe | bottom | metal3 |
| vdd, vss | top | metal5 | comp | bottom | metal3 |
| cf0 to cf3 | top | metal5 | dc_en, test_en | bottom | metal3 |
| in_dcc, dcc_hold, dcc_gate | left | metal2 | | | |

in and gate are separate pins of tia_afe and must be joined by the level above (tia_ip does), and so must in_dcc with in and dcc_hold with dcc_gate. They stay apart so that the loops can be cut and the ambient source metered on the flat extraction. The LEF abstract build/layout/tia_afe.lef is a view of the block, written by `make layout` with its GDS: it holds the 24 pins and covers the rest of the metal as obstruction.

The core (stages A and B, the buffer, Rf and the Cf bank) is drawn by layout/tia_core.tcl. The input, stage B's input device and Rf sit at the left edge with the bank's top plates next to them, and stage A and the buffer to the right. The bank's units are placed common-centroid with dummies.

| Block | Script | What is matched |
|---|---|---|
| Bias | layout/tia_bias.tcl | XN2 drawn as eight units of XN1's size in one row about XN1 (common centroid, 1:8) with dummies; the PMOS mirror units interdigitated in one row with dummies; the gm resistor's three units in stage B's load poly and orientation, side by side between dummy ends |
| Test mirror | layout/st_inject.tcl | the input branch's fingers at the centre of the three output units' (common centroid, 1:3) with dummies at both ends, and the cascodes likewise |
| Sampler | layout/st_sampler.tcl | C1 and C2 as four 5 um units each on a checkerboard inside a ring of dummy units (common centroid); the reset switches and the far-plate paths drawn as mirror images |
| Comparator | layout/st_comparator.tcl | the preamplifier pair as one row of fingers in the order p m m p p m m p with dummy ends, its two loads as one row of resistor units in the same order; the StrongARM pair, the cross-coupled devices and the latch mirrored about one axis |
| Ambient-light block | layout/tia_dcc.tcl | the sensing pair as one row in the order D A B B A D between its two gate capacitors; the sense and keeper resistors as one row of equal units in Rf's poly, with a vss unit between the in side and the out side and dummy ends; each NMOS mirror pair about one centre, and the PMOS mirror interdigitated ABBA ABBA; the hold capacitor as one array of 64 units under the rest |

Pins sit on the edges that face their neighbours: the bias block's pbias, nbias and ncas face the core's, the mirror's in faces the core's input, and the sampler's and comparator's control inputs and comp are on their bottom edges, toward the sequencer.

![Front end layout](plots/layout_tia_afe.png)

![Core layout](plots/layout.png)

![Bias block](plots/layout_tia_bias.png) ![Test mirror](plots/layout_st_inject.png) ![Sampler](plots/layout_st_sampler.png) ![Comparator](plots/layout_st_comparator.png)
