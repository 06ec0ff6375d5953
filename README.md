# egglight_tia

A capacitance-relieved transimpedance front end in SKY130 for the receiver of a plastic-optical-fibre home-network chip. It turns the photocurrent of a 1 mm PIN photodiode (about 9 pF on the input) into a single-ended voltage for the limiting amplifier, with 10 kOhm of transimpedance over at least 35 MHz. A self-test lets a production tester check the transimpedance path without light: a current mirror injects a 30 uA step at the input, and a sampler and a StrongARM comparator check the resulting step against two thresholds.

The input capacitance is too large for a plain shunt-feedback stage to reach 35 MHz with 10 kOhm. A second loop inside the first feeds a positive-gain copy of the input back through a small trimmed capacitor Cf, so the input sees Cp + Cf(1 - Ga) instead of Cp + Cf. This is the capacitance-relieved TIA described in "The capacitance-relieved TIA for large-area integrated photodiodes" (Analog Integrated Circuits and Signal Processing), section on the relief topology.

```
                  +----------------------- Rf -----------------------+
                  |                                                  |
 photodiode --in--+--gate--> stage B (-B) --b--> buffer (SF) --------+--> out --> limiting amplifier
                  |                         |                        |
                  +--- Cf bank <-- a <-- stage A (-A')               +--> sampler --> StrongARM --> comp
                  |      ^ cf[3:0]                                                                  |
                  +--- test mirror (30 uA) <-- inject                   sequencer (RTL) <--------------+
                  |                                                       clk, test_en --> pass
                  +--- ambient source <-- hold -- integrator (out - in) <-- dc_en, test_en
 beta multiplier --> bias of stage B, stage A, the buffer and the integrator
```

With dc_en high, a slow loop cancels the DC photocurrent (ambient light and the signal's average): an integrator on out - in drives a degenerated PMOS source that feeds that current into in, so out's average stays at its dark level. The loop is held while test_en is high, so the self-test's step is not cancelled.

## Key parameters

Supply 1.7 to 1.9 V, temperature -20 to 85 C. The least and greatest values are over the five corners of the results below, with the front end extracted whole from its layout.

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

## Results

The front end is drawn as one block, tia_afe, by layout/tia_afe.tcl, which places the drawn core (stages A and B, the buffer, Rf and the Cf bank, layout/tia_core.tcl) and the bias block, the test mirror, the sampler and the comparator (layout/tia_bias.tcl, st_inject.tcl, st_sampler.tcl and st_comparator.tcl) as cells and draws the straps between them. Every bench of the front end runs on tia_afe extracted flat from that layout, with the wiring capacitance of the blocks and of the straps, so no estimated wire load is left in any simulation. Each table below is written by doc/results.tcl from the values of the signoff run that it names. A corner's column holds the worst of its mismatch samples where the row has them, and Worst is the value nearest the limit.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |
| ff_hot_high | ff | 1.7 V | 85 C | high |
| tt_cold_high | tt | 1.9 V | -20 C | high |

The whole front end, from `signoff run signoff/tia.toml` inside `.ci/run` on a clean clone of cf0284c:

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

### The front end as one block

tia_afe is 369.7 um wide and 566.9 um high (209587 um2). The core holds the left edge with in and gate. Under it sit the ambient-light block (tia_dcc), whose hold capacitor takes most of its 51600 um2, and at the bottom left the test mirror. A column of supply trunks and the filtered bias lines runs up the core's right side. The sampler and the comparator sit at the bottom right, on out, and the bias block sits beside the core's bias pins, with its pbias level with the core's. That leaves about 136 by 285 um of the right column empty between the comparator and the bias block, so the ambient-light block roughly doubled the front end's area; a floorplan that brings the bias block down beside the ambient-light block would recover most of it. Every port is a label on metal at the block's edge, and build/layout/tia_afe.lef is its LEF abstract.

| Pin | Edge | Metal | Pin | Edge | Metal |
|---|---|---|---|---|---|
| in | left | metal3 | out | right | metal4 |
| gate | left | metal2 | thr_com, thr_lo, thr_hi | bottom | metal3 |
| iref | left | metal4 | sample, inject, sel_lo, sel_hi, strobe | bottom | metal3 |
| vdd, vss | top | metal5 | comp | bottom | metal3 |
| cf0 to cf3 | top | metal5 | dc_en, test_en | bottom | metal3 |
| in_dcc, dcc_hold, dcc_gate | left | metal2 | | | |

in and gate are two pins, joined one level up in tia_ip, so that the stability bench can still cut the loop between them on the flat extraction. The ambient-light block's source reaches in through a pin of its own, in_dcc, and its loop is cut between dcc_hold (the integrator's held output) and dcc_gate (the source's gate). tia_ip joins in_dcc to in and dcc_hold to dcc_gate, so that the ambient benches can meter the source and cut its loop on the extraction. The nets that benches probe inside the block (a, b, x, inp, inm, far_out, far_thr) are nets of tia_afe's own level, labelled in the layout, and named alike in the schematic and the extraction.

`signoff run signoff/tia_afe.toml` in the same run holds tia_afe to zero DRC errors (KLayout's deck and Magic's full rules), an LVS match, its LEF, the self-test step on the block alone, and the extracted coupling at the input: from in to a outside the fixed bank units' own plates (budget 1 fF), from in and gate to b (2 fF), and from in and gate to each net that switches in the self-test (0.2 fF, a twentieth of the self-test's edge budget).

<!-- results of tia_afe: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| afe_selftest_step | at least 240.0, at most 360.0 mV | 305.4 | 337.9 | 270.1 | 359.5 | 341.1 | 359.5 | extracted | met |
| in_a_wiring | at most 1.0 fF | 0.3198 | | | | | 0.3198 | extracted | met |
| in_gate_b | at most 2.0 fF | 0 | | | | | 0 | extracted | met |
| switched_coupling | at most 0.2 fF | 0.0728 | | | | | 0.0728 | extracted | met |
<!-- results of tia_afe: end -->

![Front end layout](doc/plots/layout_tia_afe.png)

### Ambient-light cancellation

With dc_en high the ambient-light block (spice/tia_dcc.spice, layout/tia_dcc.tcl) cancels up to 200 uA of DC photocurrent, as the datasheet describes. Its rows are rows of the project's own in signoff/tia.toml (dc_cancel to dc_off_capacitance in the table above), run at the five corners on tia_afe extracted whole by benches/ambient.tcl, benches/ambient_step.sp, benches/top_dc.sp and benches/startup.tcl. Every other row of the table runs with dc_en low. The noise row with 200 uA cancelled misses its 25 nA at ff_hot and stands in signoff/pending with its three attempts. `signoff run signoff/tia_dcc.toml` holds the block alone to zero DRC errors, an LVS match and one row, the source's reach.

<!-- results of tia_dcc: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| dcc_reach | at least 220.0 uA | 303 | 230.4 | 380.6 | 246.4 | 296.1 | 230.4 | extracted | met |
<!-- results of tia_dcc: end -->

![Ambient steps at tt](doc/plots/ambient.png)

### The drawn blocks

The core alone, with the bias block, the bench photodiode and the limiting amplifier's load, from `signoff run signoff/tia_core.toml` in the same run. That run also holds the layout to zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match, and gives the core's area as 54348 um2 (about 218 by 249 um).

<!-- results of tia_core: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| core_transimpedance | at least 8.0, at most 12.0 kOhm | 9.891 | 10.96 | 8.75 | 11.66 | 11.06 | 11.66 | extracted | met |
<!-- results of tia_core: end -->

Each of the other drawn blocks alone, from its own configuration in the same run. Each run also holds the block's layout to zero DRC errors and an LVS match.

| Block | Configuration | Row | What it holds |
|---|---|---|---|
| Bias | signoff/tia_bias.toml | bias_reference | the reference's copy on pbias, with the core's gate load on the filtered lines |
| Test mirror | signoff/st_inject.toml | inject_step | the step over 3 iref with in over its dark range, 16 mismatch samples |
| Sampler | signoff/st_sampler.toml | sampler_edge_error | the held error at each strobe, referred to out, with the comparator's input load |
| Comparator | signoff/st_comparator.toml | comparator_offset | the input offset, mean and 3 sigma of 8 mismatch samples |
| Ambient-light block | signoff/tia_dcc.toml | dcc_reach | the source's current into in at 0.67 V with its gate at the integrator's lowest level |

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



![Core layout](doc/plots/layout.png)

![Bias block](doc/plots/layout_tia_bias.png) ![Test mirror](doc/plots/layout_st_inject.png) ![Sampler](doc/plots/layout_st_sampler.png) ![Comparator](doc/plots/layout_st_comparator.png)

Rows that are missed, and the parts not built yet, stand in [signoff/pending](signoff/pending) with their reasons. The crossings of the ranges that the corners leave out are recorded in [doc/crossings.md](doc/crossings.md).

## Commands

```
sudo apt-get install tcl tcllib make g++ patch rsync   # set-up: what .ci/run installs; the tools below must be on the machine
make test                                                # what CI runs: RTL checks, signoff run on every configuration, Tcl tests
```

Longer runs are make targets of their own, and their results are recorded where the table says:

| Target | What it runs | Recorded in |
|---|---|---|
| make demo | builds the layouts and the sequencer, then runs the whole front end at tt with the sequencer in the loop, and fails unless pass is set | its log, build/demo |
| make crossings | the front end's shorter benches at the crossings of the ranges | doc/crossings.md |
| make results | the tables of this README and the datasheet, from the last `make test` | README.md, doc/datasheet.md |
| make characterise | supply gain, linear range and overload recovery at each corner's trimmed code | doc/datasheet.md |
| make plots | the datasheet's plots | doc/plots/ |

## CI

`.ci/run` builds everything from source, runs `make test` and prints its CPU time (user and system time of everything it ran) and wall time on its last lines, before the test count. It is held to 90 CPU minutes, so that a machine of two cores finishes well inside CI's 120 minutes. Every bench prints the CPU time of each of its runs, and `make results` writes this table from the last run (doc/cputime.tcl), here the CI run of cf0284c on this 8-core machine, which took 101.9 CPU minutes and 996 s of wall time (a later run of the same benches, df38e13, took 121.8 minutes and 1196 s). That is over the 90-minute budget, and signoff/pending lists it: the ambient-light block's rows add about 19 CPU minutes, and its devices make every other simulation of the front end about a fifth slower (stability, edges and top went from 51 to 62 minutes). A fault that a layout check catches runs no simulation, so its row names that check in place of a count of runs. The layout checks print no CPU time of their own, so their wall seconds are listed, and the rest of the total is on the last lines.

<!-- cpu of ci: begin (written by doc/cputime.tcl) -->
| Configuration | Bench, fault or check | Runs | CPU (min) |
|---|---|---|---|
| st_comparator | comparator | 40 | 1.0 |
| st_comparator | drc 4 s, lvs 1 s, pex 1 s (wall) | | |
| st_inject | step | 80 | 0.3 |
| st_inject | drc 4 s, lvs 1 s, pex 1 s (wall) | | |
| st_sampler | sampler | 5 | 0.4 |
| st_sampler | fault sampler_dummies_on_sample_b | 5 | 0.4 |
| st_sampler | drc 4 s, lvs 1 s, pex 1 s (wall) | | |
| tia | ac | 5 | 0.2 |
| tia | ambient | 5 | 3.0 |
| tia | ambient_step | 5 | 0.6 |
| tia | edges | 40 | 17.9 |
| tia | flow | 1 | 1.1 |
| tia | logic | 1 | 0.8 |
| tia | model | 1 | 2.3 |
| tia | relief | 5 | 2.1 |
| tia | return | 5 | 0.5 |
| tia | stability | 80 | 26.2 |
| tia | startup | 5 | 5.3 |
| tia | top | 45 | 18.2 |
| tia | top_dc | 15 | 5.4 |
| tia | trim | 5 | 1.8 |
| tia | fault dcc_hold_switch_inverted | 5 | 2.2 |
| tia | fault pass_high_early | 1 | 0.8 |
| tia | fault stage_b_load_half_length | 5 | 1.6 |
| tia | fault startup_no_kick | 5 | 3.9 |
| tia_afe | afe_step | 5 | 0.3 |
| tia_afe | coupling | 1 | 0.0 |
| tia_afe | fault afe_trim_straps_exchanged | none, caught by lvs | |
| tia_afe | drc 19 s, lvs 11 s, pex 10 s (wall) | | |
| tia_bias | bias | 5 | 0.1 |
| tia_bias | drc 7 s, lvs 2 s, pex 1 s (wall) | | |
| tia_core | core | 5 | 0.1 |
| tia_core | fault bank_unit_wrong_bit | none, caught by lvs | |
| tia_core | drc 8 s, lvs 5 s, pex 5 s (wall) | | |
| tia_dcc | tia_dcc | 5 | 0.0 |
| tia_dcc | drc 9 s, lvs 4 s, pex 3 s (wall) | | |
| all | builds, layout checks, extraction and signoff itself | | 5.2 |
| all | whole of .ci/run | | 101.9 |
<!-- cpu of ci: end -->

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, and the sequencer through d_cosim |
| Verilator | builds the sequencer for d_cosim (`ngspice vlnggen`) |
| Icarus Verilog | the sequencer's self-checking benches and the behavioural model |
| tclsh with tcllib | the trim bench, the measurement procedures and their tests |
| Magic 8.3 | draws every block from the kit's device generators and assembles tia_afe with its LEF; signoff also runs it for DRC and extraction |
| gnuplot with pngcairo | the datasheet's plots (`make plots` only, so CI does not install it) |
| Netgen, KLayout | run by signoff for the LVS and DRC of every drawn block and of tia_afe |
| OpenROAD-flow-scripts in FLOW_HOME, with OpenROAD and Yosys | the sequencer's placed and routed layout on sky130_fd_sc_hd, by the flow bench |
| sky130A under PDK_ROOT | device models, and the generators and rule decks for the core's layout |

`.ci/run` installs the Debian packages it uses and checks that the others are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; tia_afe is the analog top and tia_ip adds the sequencer |
| benches/ | ngspice decks, the command benches (trim, core, model, logic) with their Icarus testbenches, and the crossings configuration |
| rtl/ | the sequencer, its d_cosim wrapper and its own bench |
| model/ | the real-number model of the front end, for Icarus |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| meas/ | Tcl measurement procedures of the command benches, and the CPU-time probe that every bench runs |
| signoff/ | the configurations (tia.toml for the whole front end, tia_afe.toml for the drawn front end as one block, and one for each drawn block: tia_core, tia_bias, st_inject, st_sampler, st_comparator), the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes, crossings, plots, and the generators of their tables and plots |
| layout/ | one Magic script for each drawn block, tia_afe.tcl that places them, and draw.tcl with the drawing helpers they share |
| tests/ | Tcl tests, their cases, and the planted faults |
