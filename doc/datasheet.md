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
| Transimpedance before trim (code 8) | 8.751 | 9.892 | 11.66 | kOhm |
| Bandwidth at the trimmed code | 40.19 | 42.47 | 45.9 | MHz |
| Peaking at the trimmed code | 0.006 | 0.024 | 0.044 | dB |
| Input noise, 1 kHz to 35 MHz | 11.93 | 13.21 | 14.57 | nA |
| Supply current |  | 5.082 |  | mA |
| Area of the front end | | 108596 | | um2 |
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
| clk | input | bench clock | 0 and vdd levels, 20 MHz or slower, because the injected step settles in 8 cycles |
| iref | input | reference current sunk by the IP | 10 uA; the test step is three times iref, so an error of iref moves the step by the same share |
| thr_com | input | common level of the thresholds | 0.4 V, the only level simulated |
| thr_lo, thr_hi | input | threshold levels | thr_com + 210 mV and thr_com + 390 mV |
| test_en | input | high runs the self-test, low holds the sequencer in reset (asynchronous) | 0 and vdd levels |
| cf[3:0] | input | static Cf trim code | 0 and vdd levels, every code 0 to 15 |
| dc_en | input | static, high cancels the DC photocurrent (ambient light and the signal's average) | 0 and vdd levels; up to 200 uA of DC photocurrent |
| pass | output | self-test result | valid once the sequence is done and while test_en stays high |

## Electrical characteristics

Each table in this section is written by a generator from the run that it names, so a figure can't drift from its run. A corner's column holds the worst of its mismatch samples where a row has them.

The whole front end, from `signoff run signoff/tia.toml` inside `.ci/run` on a clean clone of ad86e65, with the front end extracted whole:

<!-- results of tia: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 8.0, at most 12.0 kOhm | 9.892 | 10.96 | 8.751 | 11.66 | 11.06 | 11.66 | front end extracted whole | met |
| bandwidth | at least 35.0 MHz | 42.47 | 40.19 | 45.9 | 40.65 | 43.83 | 40.19 | front end extracted whole | met |
| peaking | at most 1.5 dB | 0.024 | 0.01 | 0.044 | 0.006 | 0.008 | 0.044 | front end extracted whole | met |
| noise | at most 70.0 nA | 13.21 | 12.11 | 14.57 | 14.5 | 11.93 | 14.57 | front end extracted whole | met |
| phase_margin | at least 45.0 deg | 67.7 | 63.87 | 72.65 | 62.89 | 60.13 | 60.13 | front end extracted whole | met |
| supply_current | at most 10.0 mA | 5.082 | | | | | 5.082 | front end extracted whole | met |
| selftest_match | at most 3.0 % | 0.581 | 1.174 | 0.001944 | 0.761 | 0.7976 | 1.174 | front end extracted whole | met |
| selftest_pass | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| function_typical | at least 1.0 | 1 | | | | | 1 | front end extracted whole | met |
| function_corners | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| startup | at least 5.0 uA | 19.21 | 13.39 | 28.03 | 20.38 | 14.59 | 13.39 | front end extracted whole | met |
| relief_cin | at least 0.0, at most 10.0 % | 3.029 | 3.065 | 2.702 | 3.646 | 4.863 | 4.863 | front end extracted whole | met |
| relief_bw | at least 0.0, at most 20.0 % | 3.136 | 3.05 | 4.506 | 5.133 | 5.824 | 5.824 | front end extracted whole | met |
| model_agreement | at least 0.0, at most 10.0 % | 0.864 | | | | | 0.864 | model against the extracted front end | met |
| eye | at least 70.0 % | 74.08 | | | | | 74.08 | model | met, stretch |
| logic_bench | at most 0.0 | 0 | | | | | 0 | RTL with the model | met |
| logic_reset | at most 0.0 | 0 | | | | | 0 | RTL with the model | met |
| flow_setup | at least 0.0 ns | 4.986 | | | | | 4.986 | sequencer placed and routed | met |
| flow_hold | at least 0.0 ns | 0.1202 | | | | | 0.1202 | sequencer placed and routed | met |
| flow_violations | at most 0.0 | 0 | | | | | 0 | sequencer placed and routed | met |
| selftest_edges | at most 20.0 mV | 8.246 | 7.996 | 8.376 | 7.902 | 7.66 | 8.376 | front end extracted whole | met |
| return_loop | at least 20.0 dB | 31.86 | 31.31 | 32.62 | 32.33 | 32.28 | 31.31 | front end extracted whole | met |
<!-- results of tia: end -->

The front end as one block, from `signoff run signoff/tia_afe.toml` in the same run: the self-test step at out on the block alone, and the extracted coupling at the input that the relief and stage B multiply. in to a counts the wiring only, because the fringe between the fixed bank units' own plates is part of the fixed Cf. The switched nets are the self-test's control pins, their buffered copies inside the blocks and the comparator's latch, and 0.2 fF is 1 mV held at out, a twentieth of the self-test's edge budget.

<!-- results of tia_afe: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| afe_selftest_step | at least 240.0, at most 360.0 mV | 305.4 | 337.9 | 270.1 | 359.5 | 341.1 | 359.5 | extracted | met |
| in_a_wiring | at most 1.0 fF | 0.3198 | | | | | 0.3198 | extracted | met |
| in_gate_b | at most 2.0 fF | 0 | | | | | 0 | extracted | met |
| switched_coupling | at most 0.2 fF | 0.0829 | | | | | 0.0829 | extracted | met |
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
| Trimmed Cf code | 0 | 2 | 0 | 2 | 0 |
| Bandwidth (MHz) | 42.47 | 40.19 | 45.9 | 40.65 | 43.83 |
| Peaking (dB) | 0.024 | 0.01 | 0.044 | 0.006 | 0.008 |
| Input noise, 1 kHz to 35 MHz (nA) | 13.21 | 12.11 | 14.57 | 14.5 | 11.93 |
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

The self-test covers the midband transimpedance of the whole path: the photodiode input, stage B, the buffer and Rf. It does not check the bandwidth, the Cf bank or the relief loop, because the step is judged after it has settled. pass is cleared as soon as test_en falls, so a tester must read pass before it drops test_en.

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

The front end is one hard block, tia_afe, 369.7 um wide and 293.7 um high (108596 um2). layout/tia_afe.tcl places the five drawn blocks as cells and draws the straps between them by coordinates, and every figure of this datasheet that says "front end extracted whole" comes from the flat extraction of that layout, with the wiring capacitance of the blocks and of the straps. Each block is drawn by its own Magic script from the kit's device generators, sharing the drawing helpers of layout/draw.tcl.

The floorplan follows the signal. The core holds the left edge, with in and gate, and the test mirror sits under it so that its switch joins in with about 14 um of metal3 under a vss plate, on which no clocked line runs. A column to the right of the core carries the filtered bias lines, out, and the vdd and vss trunks on metal5 to the top edge. The sampler and the comparator sit at the bottom right on out, with their control inputs and comp on the bottom edge toward the sequencer, and the bias block sits above them with its pbias level with the core's. No control line crosses in, gate, a or b. The only lines that leave the core across b's rails or the bank are the static trim lines cf0 to cf3, which add 0.25 to 0.29 fF each to a and 0.50 to 0.57 fF each to b.

| Pin | Edge | Metal | Pin | Edge | Metal |
|---|---|---|---|---|---|
| in | left | metal3 | out | right | metal4 |
| gate | left | metal2 | thr_com, thr_lo, thr_hi | bottom | metal3 |
| iref | left | metal4 | sample, inject, sel_lo, sel_hi, strobe | bottom | metal3 |
| vdd, vss | top | metal5 | comp | bottom | metal3 |
| cf0 to cf3 | top | metal5 | | | |

in and gate are separate pins of tia_afe and must be joined by the level above (tia_ip does). They stay apart so that the loop can be cut between them on the flat extraction. The LEF abstract build/layout/tia_afe.lef is a view of the block, written by `make layout` with its GDS: it holds the 19 pins and covers the rest of the metal as obstruction.

The core (stages A and B, the buffer, Rf and the Cf bank) is drawn by layout/tia_core.tcl. The input, stage B's input device and Rf sit at the left edge with the bank's top plates next to them, and stage A and the buffer to the right. The bank's units are placed common-centroid with dummies.

| Block | Script | What is matched |
|---|---|---|
| Bias | layout/tia_bias.tcl | XN2 drawn as eight units of XN1's size in one row about XN1 (common centroid, 1:8) with dummies; the PMOS mirror units interdigitated in one row with dummies; the gm resistor's three units in stage B's load poly and orientation, side by side between dummy ends |
| Test mirror | layout/st_inject.tcl | the input branch's fingers at the centre of the three output units' (common centroid, 1:3) with dummies at both ends, and the cascodes likewise |
| Sampler | layout/st_sampler.tcl | C1 and C2 as four 5 um units each on a checkerboard inside a ring of dummy units (common centroid); the reset switches and the far-plate paths drawn as mirror images |
| Comparator | layout/st_comparator.tcl | the preamplifier pair as one row of fingers in the order p m m p p m m p with dummy ends, its two loads as one row of resistor units in the same order; the StrongARM pair, the cross-coupled devices and the latch mirrored about one axis |

Pins sit on the edges that face their neighbours: the bias block's pbias, nbias and ncas face the core's, the mirror's in faces the core's input, and the sampler's and comparator's control inputs and comp are on their bottom edges, toward the sequencer.

![Front end layout](plots/layout_tia_afe.png)

![Core layout](plots/layout.png)

![Bias block](plots/layout_tia_bias.png) ![Test mirror](plots/layout_st_inject.png) ![Sampler](plots/layout_st_sampler.png) ![Comparator](plots/layout_st_comparator.png)
