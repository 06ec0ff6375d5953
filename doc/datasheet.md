# TIA front end datasheet

The front end turns the photocurrent of a 1 mm PIN photodiode into a single-ended voltage for the limiting amplifier of a plastic-optical-fibre receiver. It gives about 10 kOhm of transimpedance over at least 35 MHz, and a self-test lets a tester check the transimpedance path without light.

## How it works

The photodiode puts about 9 pF on the input, which a plain shunt-feedback stage can't drive to 35 MHz with 10 kOhm. We use the capacitance-relieved TIA ("The capacitance-relieved TIA for large-area integrated photodiodes", Analog Integrated Circuits and Signal Processing, section 3.2). The outer loop is the usual one: stage B (an inverting cascoded common-source stage) and a source follower drive out, and Rf (about 10.3 kOhm) feeds it back to the input, so the midband transimpedance is Rf L0/(1 + L0) with a loop gain L0 near 24. Inside it, stage A inverts stage B's output, which gives node a a copy of the input with a positive gain Ga near 20. A small trimmed capacitor Cf from a to the input then draws the current that the input capacitance would have drawn, so the input sees Cp + Cf(1 - Ga) instead of Cp + Cf.

For example, at tt the relief bench measures Cp = 7.77 pF at code 0, where Cf is 37 fF and Ga is 19.5, so the input sees 7.22 pF and the bandwidth is 42.1 MHz. At code 15 (Cf = 176 fF) the input sees 4.26 pF and the bandwidth is 64.5 MHz. These figures are from the relief bench at tt in the CI run of commit 492ca8d on a clean clone, core extracted. The relief multiplies any coupling from the input to node a by Ga - 1, so Cf is a bank of MIM units that a 4-bit code trims for each part.

Light raises the output. In the dark, out sits at the input's level, the Vgs of stage B's input device: 0.620 V at tt, 0.666 V at ss_cold, 0.576 V at ff_hot, 0.557 V at ff_hot_high and 0.642 V at tt_cold_high (top bench, same run, core extracted).

## Key parameters

Supply 1.7 to 1.9 V and temperature -20 to 85 C. The least and greatest values are over the five corners below, with the core extracted from its layout.

<!-- keys of tia: begin (written by doc/keys.tcl) -->
| Parameter | Least | Typical (tt) | Greatest | Unit |
|---|---|---|---|---|
| Transimpedance before trim (code 8) | 8.75 | 9.892 | 11.66 | kOhm |
| Bandwidth at the trimmed code | 40.12 | 42.12 | 45.37 | MHz |
| Peaking at the trimmed code | 0.008 | 0.026 | 0.046 | dB |
| Input noise, 1 kHz to 35 MHz | 11.95 | 13.22 | 14.6 | nA |
| Supply current |  | 5.082 |  | mA |
| Area of the core | | 54348 | | um2 |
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
| pass | output | self-test result | valid once the sequence is done and while test_en stays high |

## Electrical characteristics

Each table in this section is written by a generator from the run that it names, so a figure can't drift from its run. A corner's column holds the worst of its mismatch samples where a row has them.

The whole front end, from `signoff run signoff/tia.toml` inside `.ci/run` on a clean clone of 492ca8d, core extracted:

<!-- results of tia: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 8.0, at most 12.0 kOhm | 9.892 | 10.96 | 8.75 | 11.66 | 11.06 | 11.66 | core extracted | met |
| bandwidth | at least 35.0 MHz | 42.12 | 40.12 | 45.37 | 40.15 | 43.45 | 40.12 | core extracted | met |
| peaking | at most 1.5 dB | 0.026 | 0.012 | 0.046 | 0.008 | 0.009 | 0.046 | core extracted | met |
| noise | at most 70.0 nA | 13.22 | 12.11 | 14.6 | 14.53 | 11.95 | 14.6 | core extracted | met |
| phase_margin | at least 45.0 deg | 67.92 | 63.96 | 72.86 | 63.18 | 60.48 | 60.48 | core extracted | met |
| supply_current | at most 10.0 mA | 5.082 | | | | | 5.082 | core extracted | met |
| selftest_match | at most 3.0 % | 0.5098 | 1.096 | 0.07832 | 0.7065 | 0.7392 | 1.096 | core extracted | met |
| selftest_pass | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | core extracted | met |
| function_typical | at least 1.0 | 1 | | | | | 1 | core extracted | met |
| function_corners | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | core extracted | met |
| startup | at least 5.0 uA | 19.06 | 12.95 | 28.45 | 21.17 | 14.35 | 12.95 | core extracted | met |
| relief_cin | at least 0.0, at most 10.0 % | 2.991 | 3.07 | 2.659 | 3.55 | 4.766 | 4.766 | core extracted | met |
| relief_bw | at least 0.0, at most 20.0 % | 3.467 | 3.31 | 4.985 | 5.163 | 5.882 | 5.882 | core extracted | met |
| model_agreement | at least 0.0, at most 10.0 % | 1.179 | | | | | 1.179 | model against the core extracted | met |
| eye | at least 70.0 % | 73.88 | | | | | 73.88 | model | met, stretch |
| logic_bench | at most 0.0 | 0 | | | | | 0 | RTL with the model | met |
| logic_reset | at most 0.0 | 0 | | | | | 0 | RTL with the model | met |
| flow_setup | at least 0.0 ns | 4.986 | | | | | 4.986 | sequencer placed and routed | met |
| flow_hold | at least 0.0 ns | 0.1202 | | | | | 0.1202 | sequencer placed and routed | met |
| flow_violations | at most 0.0 | 0 | | | | | 0 | sequencer placed and routed | met |
| selftest_edges | at most 20.0 mV | 5.22 | 5.254 | 4.604 | 4.258 | 4.524 | 5.254 | core extracted | met |
<!-- results of tia: end -->

The core alone, from `signoff run signoff/tia_core.toml` in the same run:

<!-- results of tia_core: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| core_transimpedance | at least 8.0, at most 12.0 kOhm | 9.892 | 10.96 | 8.75 | 11.66 | 11.06 | 11.66 | core extracted | met |
<!-- results of tia_core: end -->

Each of the other drawn blocks alone, from its own configuration in the same run:

<!-- results of tia_bias: begin (written by doc/results.tcl) -->
<!-- results of tia_bias: end -->

<!-- results of st_inject: begin (written by doc/results.tcl) -->
<!-- results of st_inject: end -->

<!-- results of st_sampler: begin (written by doc/results.tcl) -->
<!-- results of st_sampler: end -->

<!-- results of st_comparator: begin (written by doc/results.tcl) -->
<!-- results of st_comparator: end -->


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
| Bandwidth (MHz) | 42.12 | 40.12 | 45.37 | 40.15 | 43.45 |
| Peaking (dB) | 0.026 | 0.012 | 0.046 | 0.008 | 0.009 |
| Input noise, 1 kHz to 35 MHz (nA) | 13.22 | 12.11 | 14.6 | 14.53 | 11.95 |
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

The mirror sinks 30 uA (three times iref) from the input, which raises the output by about 300 mV (296 mV at tt in the top bench of the CI run of 492ca8d, core extracted). pass is set at the edge that ends the high strobe's cycle, when the step is above 210 mV and below 390 mV, so it is valid from the end cycle on. The step is 30 uA times the transimpedance, so a front end whose transimpedance is off by more than 30% fails the self-test.

The self-test covers the midband transimpedance of the whole path: the photodiode input, stage B, the buffer and Rf. It does not check the bandwidth, the Cf bank or the relief loop, because the step is judged after it has settled. pass is cleared as soon as test_en falls, so a tester must read pass before it drops test_en.

The comparator's preamplifier is enabled by inject, so it draws current only while the step is on. The end cycle keeps both sampling capacitors driven while the comparator resets after the last strobe.

![Self-test at tt](plots/selftest.png)

The decision edges, referred to the step at out, are found by the edges bench, which adds a photocurrent during inject and bisects on it with the whole analog top in the loop:

| Corner | Low edge, mean and sigma (mV) | Low edge, range (mV) | High edge, mean and sigma (mV) | High edge, range (mV) |
|---|---|---|---|---|
| tt | 210.6, 1.4 | 208.9 to 212.8 | 390.5, 1.3 | 388.9 to 392.6 |
| ss_cold | 210.6, 1.6 | 208.8 to 213.8 | 390.5, 1.5 | 389.0 to 393.6 |
| ff_hot | 210.7, 2.1 | 207.4 to 214.6 | 389.9, 1.8 | 387.3 to 393.4 |
| ff_hot_high | 210.8, 1.6 | 208.4 to 213.5 | 390.4, 1.6 | 388.3 to 393.4 |
| tt_cold_high | 210.6, 1.2 | 209.0 to 212.7 | 390.4, 1.2 | 388.8 to 392.1 |

These come from `signoff sim signoff/tia.toml edges --samples 8` with the core as a schematic, with 8 mismatch samples at each corner. With the core extracted, the selftest_edges row of the CI run above gives the worst distance of an edge from its threshold. Eight samples give only a rough sigma. A second draw of 8 samples at ss_cold (`--seed 1`, core as a schematic) spread the edges with a sigma of 3.6 mV, and its worst edge was 6.3 mV from its threshold. The comparator bench's offset sigma of 2.7 mV at ss_cold, over the sampler's gain of 0.65, predicts about 4.2 mV at out. Three times that, with the 1 mV of systematic error, still fits in the 20 mV that the row allows. The other 10 mV of the 30 mV between the step of a part at the specification's limits (240 to 360 mV) and each threshold is left for the error of the injected current.

## Receiver characteristics

These go beyond the specification's rows. `make characterise` runs the receiver bench at each corner, at the code that the CI run's trim bench chose for it, with the core extracted. The table below is from `make characterise` after the CI run of 492ca8d. Supply gain is the output's response to the supply, in dB. Linear range is the photocurrent at which the DC transimpedance (out over the photocurrent) has fallen 1 dB. The overload is 500 uA for 200 ns with 1 ns edges, and recovery is the time from its end until out is back within 10 mV (1 uA of photocurrent) of its dark level.

<!-- figures of receiver: begin (written by doc/figures.tcl) -->
| Figure | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|
| Supply gain at 1 MHz (dB) | -24.74 | -24.05 | -25.25 | -24.42 | -25.15 |
| Supply gain at 35 MHz (dB) | -1.584 | -0.7123 | -2.531 | -0.6906 | -1.328 |
| Photocurrent at 1 dB compression (uA) | 69.42 | 44.99 | 100 | 60.04 | 68.23 |
| Output swing at 1 dB compression (mV) | 631.3 | 453.9 | 803.4 | 642.9 | 692.9 |
| Output during a 500 uA overload (V) | 1.256 | 1.131 | 1.38 | 1.194 | 1.334 |
| Recovery to 10 mV after the overload (ns) | 135.6 | 180.4 | 103.2 | 148.2 | 143.6 |
<!-- figures of receiver: end -->

Note that the supply rejection is only what the outer loop gives. A supply ripple reaches node b through stage B's load, and the buffer passes it to out, so below the loop's bandwidth it is divided by 1 + L0 and near 35 MHz it reaches out almost undivided. The supply must therefore be filtered for this block. At tt, 1 mV of supply at 35 MHz is about 0.1 uA of photocurrent.

## Behavioural model

model/tia_model.sv is a real-number model of the front end for Icarus. It steps the node equations of the photodiode, the input, stage B, the buffer and stage A, with the input-referred noise of .noise added to the photocurrent from a seeded generator. In test mode it sinks the mirror's step, holds the sampled dark level, and decides against the two edges above. The model bench takes every parameter from block runs at its corner (each stage measured in place on the extracted core, Rf from its own units, Cf from one MIM unit, Cp from the input's admittance and the noise from .noise), and never from the whole circuit's response. Its bandwidth is then compared with the transistors' in the same run (model_agreement in the results table).

The eye row is the model's 127-bit PRBS7 eye at 100 Mb/s and 2 uA peak, with the noise of .noise. The noise is an estimate from .noise, because ngspice's devices are silent in a transient.

![Model eye at tt](plots/eye.png)

## Layout

Every analog block is drawn by its own Magic script from the kit's device generators, sharing the drawing helpers of layout/draw.tcl, and is simulated as extracted from its layout. The analog top that places them is not drawn yet.

The core (stages A and B, the buffer, Rf and the Cf bank) is drawn by layout/tia_core.tcl. The input, stage B's input device and Rf sit at the left edge with the bank's top plates next to them, and stage A and the buffer to the right. The bank's units are placed common-centroid with dummies.

| Block | Script | What is matched |
|---|---|---|
| Bias | layout/tia_bias.tcl | XN2 drawn as eight units of XN1's size in one row about XN1 (common centroid, 1:8) with dummies; the PMOS mirror units interdigitated in one row with dummies; the gm resistor's three units in stage B's load poly and orientation, side by side between dummy ends |
| Test mirror | layout/st_inject.tcl | the input branch's fingers at the centre of the three output units' (common centroid, 1:3) with dummies at both ends, and the cascodes likewise |
| Sampler | layout/st_sampler.tcl | C1 and C2 as four 5 um units each on a checkerboard inside a ring of dummy units (common centroid); the reset switches and the far-plate paths drawn as mirror images |
| Comparator | layout/st_comparator.tcl | the preamplifier pair as one row of fingers in the order p m m p p m m p with dummy ends, its two loads as one row of resistor units in the same order; the StrongARM pair, the cross-coupled devices and the latch mirrored about one axis |

Pins sit on the edges that face their neighbours: the bias block's pbias, nbias and ncas face the core's, the mirror's in faces the core's input, and the sampler's and comparator's control inputs and comp are on their bottom edges, toward the sequencer.

![Core layout](plots/layout.png)

![Bias block](plots/layout_tia_bias.png) ![Test mirror](plots/layout_st_inject.png) ![Sampler](plots/layout_st_sampler.png) ![Comparator](plots/layout_st_comparator.png)
