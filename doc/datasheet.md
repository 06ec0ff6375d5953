# TIA front end datasheet

The front end takes the photocurrent of a 1 mm PIN photodiode and gives a single-ended output for the limiting amplifier. Light raises the output. In the dark the output sits at the input's level, which is the Vgs of the input transistor (0.62 V at tt and 0.67 V at ss_cold in the top and edges benches through `signoff sim`, core extracted). The measured figures are in the README's results table.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.7 to 1.9 V |
| in | input | photodiode cathode (pad) |
| out | output | to the limiting amplifier, about 150 fF |
| clk | input | bench clock, 20 MHz |
| iref | input | reference current, 10 uA sunk by the IP |
| thr_com, thr_lo, thr_hi | input | threshold levels: thr_lo - thr_com = 210 mV, thr_hi - thr_com = 390 mV, thr_com near 0.4 V |
| test_en | input | high runs the self-test, low holds the sequencer in reset |
| cf[3:0] | input | static Cf trim code |
| pass | output | self-test result, valid once the sequence is done and while test_en stays high |

## Cf trim

The code on cf[3:0] adds 0 to 15 units of about 9 fF to a fixed 4 units in the relief capacitor. A higher code relieves more of the input capacitance, so the bandwidth rises with the code and the phase margin falls. Every code from 0 to 15 is allowed.

The trim rule picks the lowest code that gives at least 40 MHz with at most 1.0 dB of peaking. If no code does, it takes the code of largest bandwidth with at most 1.5 dB of peaking. The trim bench applies this rule at each corner, and its chosen code is the one that the bandwidth, peaking and noise figures belong to.

## Self-test

With test_en high, the sequencer runs 18 cycles of clk after a two-cycle reset release:

| Step | Cycles | Asserted |
|---|---|---|
| Sample the dark output | 4 | sample |
| Hold | 1 | none |
| Inject and settle | 8 | inject |
| Low threshold | 2 | inject, sel_lo, strobe in the second cycle |
| High threshold | 2 | inject, sel_hi, strobe in the second cycle |
| End | 1 | inject, sel_hi |
| Done | until test_en falls | pass |

The mirror sinks 30 uA (three times iref) from the input, which raises the output by about 300 mV. pass is set when that step is above 210 mV and below 390 mV. Note that the step is 30 uA times the transimpedance, so a front end whose transimpedance is off by more than 30% fails the self-test.

The comparator's preamplifier is enabled by inject, so it draws current only while the step is on. The end cycle keeps both sampling capacitors driven while the comparator resets after the last strobe, and the comparator's inputs then stay above ground until the next test.

The decision edges, referred to the step at out, are found by the edges bench, which adds a photocurrent during inject and bisects on it with the whole analog top in the loop:

| Corner | Low edge, mean and sigma (mV) | Low edge, range (mV) | High edge, mean and sigma (mV) | High edge, range (mV) |
|---|---|---|---|---|
| tt | 210.6, 1.4 | 208.9 to 212.8 | 390.5, 1.3 | 388.9 to 392.6 |
| ss_cold | 210.6, 1.6 | 208.8 to 213.8 | 390.5, 1.5 | 389.0 to 393.6 |
| ff_hot | 210.7, 2.1 | 207.4 to 214.6 | 389.9, 1.8 | 387.3 to 393.4 |
| ff_hot_high | 210.8, 1.6 | 208.4 to 213.5 | 390.4, 1.6 | 388.3 to 393.4 |
| tt_cold_high | 210.6, 1.2 | 209.0 to 212.7 | 390.4, 1.2 | 388.8 to 392.1 |

These come from `signoff sim signoff/tia.toml edges --samples 8` with the core as a schematic, with 8 mismatch samples at each corner. With the core extracted, the same samples in the CI run of `signoff run signoff/tia.toml` put the worst edge 5.3 mV from its threshold (ss_cold, sample 2). The worst edge is 4.6 mV from its threshold (ff_hot), against the 20 mV that the selftest_edges row allows. Eight samples give only a rough sigma. A second draw of 8 samples at ss_cold (`--seed 1`) spread the edges with a sigma of 3.6 mV, and its worst edge was 6.3 mV from its threshold. The comparator bench's offset sigma of 2.7 mV at ss_cold, over the sampler's gain of 0.65, predicts about 4.2 mV at out. Three times that, with the 1 mV of systematic error, still fits in 20 mV. The other 10 mV of the 30 mV between the step of a part at the specification's limits (240 to 360 mV) and each threshold is left for the error of the injected current.
