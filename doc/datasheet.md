# TIA front end datasheet

The front end takes the photocurrent of a 1 mm PIN photodiode and gives a single-ended output for the limiting amplifier. Light raises the output. In the dark the output sits at the input's level, which is the Vgs of the input transistor (0.51 V at ff_hot, 0.60 V at tt and 0.66 V at ss_cold in the top bench of the signoff run, schematic). The measured figures are in the README's results table.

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

The code on cf[3:0] adds 0 to 15 units of about 9 fF to a fixed 8 units in the relief capacitor. A higher code relieves more of the input capacitance, so the bandwidth rises with the code and the phase margin falls. Every code from 0 to 15 is allowed.

The trim rule picks the lowest code that gives at least 40 MHz with at most 1.0 dB of peaking. If no code does, it takes the code of largest bandwidth with at most 1.5 dB of peaking. The trim bench applies this rule at each corner, and its chosen code is the one that the bandwidth, peaking and noise figures belong to.

## Self-test

With test_en high, the sequencer runs 17 cycles of clk after a two-cycle reset release:

| Step | Cycles | Asserted |
|---|---|---|
| Sample the dark output | 4 | sample |
| Hold | 1 | none |
| Inject and settle | 8 | inject |
| Low threshold | 2 | inject, sel_lo, strobe in the second cycle |
| High threshold | 2 | inject, sel_hi, strobe in the second cycle |
| Done | until test_en falls | pass |

The mirror sinks 30 uA (three times iref) from the input, which raises the output by about 300 mV. pass is set when that step is above 210 mV and below 390 mV. Note that the step is 30 uA times the transimpedance, so a front end whose transimpedance is off by more than 30% fails the self-test.
