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
                                                                          clk, test_en --> pass
 beta multiplier --> bias of stage B, stage A and the buffer
```

## Key parameters

Supply 1.7 to 1.9 V, temperature -20 to 85 C. The least and greatest values are over the five corners of the results below, with the core extracted from its layout.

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

## Results

Every analog block is drawn and simulated as extracted from its own layout, with its wiring capacitance: the core (stages A and B, the buffer, Rf and the Cf bank) by layout/tia_core.tcl, and the bias block, the test mirror, the sampler and the comparator by layout/tia_bias.tcl, st_inject.tcl, st_sampler.tcl and st_comparator.tcl. The analog top that joins them is not drawn yet, so the short straps between the blocks are in no simulation (signoff/pending). Each table below is written by doc/results.tcl from the values of the signoff run that it names. A corner's column holds the worst of its mismatch samples where the row has them, and Worst is the value nearest the limit.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |
| ff_hot_high | ff | 1.7 V | 85 C | high |
| tt_cold_high | tt | 1.9 V | -20 C | high |

The whole front end, from `signoff run signoff/tia.toml` inside `.ci/run` on a clean clone of 492ca8d:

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

The core alone, with the bias block, the bench photodiode and the limiting amplifier's load, from `signoff run signoff/tia_core.toml` in the same run. That run also holds the layout to zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match, and gives the core's area as 54348 um2 (about 200 by 270 um).

<!-- results of tia_core: begin (written by doc/results.tcl) -->
| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high | tt_cold_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| core_transimpedance | at least 8.0, at most 12.0 kOhm | 9.892 | 10.96 | 8.75 | 11.66 | 11.06 | 11.66 | core extracted | met |
<!-- results of tia_core: end -->

Each of the other drawn blocks alone, from its own configuration in the same run. Each run also holds the block's layout to zero DRC errors and an LVS match.

| Block | Configuration | Row | What it holds |
|---|---|---|---|
| Bias | signoff/tia_bias.toml | bias_reference | the reference's copy on pbias, with the core's gate load on the filtered lines |
| Test mirror | signoff/st_inject.toml | inject_step | the step over 3 iref with in over its dark range, 16 mismatch samples |
| Sampler | signoff/st_sampler.toml | sampler_edge_error | the held error at each strobe, referred to out, with the comparator's input load |
| Comparator | signoff/st_comparator.toml | comparator_offset | the input offset, mean and 3 sigma of 8 mismatch samples |

<!-- results of tia_bias: begin (written by doc/results.tcl) -->
<!-- results of tia_bias: end -->

<!-- results of st_inject: begin (written by doc/results.tcl) -->
<!-- results of st_inject: end -->

<!-- results of st_sampler: begin (written by doc/results.tcl) -->
<!-- results of st_sampler: end -->

<!-- results of st_comparator: begin (written by doc/results.tcl) -->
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
| make demo | the whole front end at tt, with the sequencer in the loop | its log |
| make crossings | each block's shortest bench at the crossings of the ranges | doc/crossings.md |
| make results | the tables of this README and the datasheet, from the last `make test` | README.md, doc/datasheet.md |
| make characterise | supply gain, linear range and overload recovery at each corner's trimmed code | doc/datasheet.md |
| make plots | the datasheet's plots | doc/plots/ |

## CI

`.ci/run` builds everything from source, runs `make test` and prints its CPU time (user and system time of everything it ran) and wall time on its last lines, before the test count. It is held to 90 CPU minutes, so that a machine of two cores finishes well inside CI's 120 minutes. Every bench prints the CPU time of each of its runs, and `make results` writes this table from the last run (doc/cputime.tcl). The layout checks print no CPU time of their own, so their wall seconds are listed, and the rest of the total is on the last lines.

<!-- cpu of ci: begin (written by doc/cputime.tcl) -->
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
| Magic 8.3 | draws the core from the kit's device generators; signoff also runs it for DRC and extraction |
| gnuplot with pngcairo | the datasheet's plots (`make plots` only, so CI does not install it) |
| Netgen, KLayout | run by signoff for the core's LVS and DRC |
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
| meas/ | Tcl measurement procedures of the command benches |
| signoff/ | the configurations (tia.toml for the whole front end, tia_core.toml for the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes, crossings, plots, and the generators of their tables and plots |
| layout/ | the Magic script that draws the core |
| tests/ | Tcl tests, their cases, and the planted faults |
