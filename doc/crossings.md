# Crossings of the operating ranges

The five locked corners leave out some legal combinations of process, supply, temperature and passives. We run the front end's shorter benches once at five of them, with `make crossings`, before the corners count as closed. Two of these points sat nearest their limits in the first cut: ss at 1.7 V and -20 C with low passives gives the lowest transimpedance, and ff at 1.7 V and 85 C with low passives gave the weakest relief, where the trim needed its top code. Both are run again on the front end extracted whole after every change of Ga, Rf, the bank or the layout.

| Point | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_1v7_hot_low | ff | 1.7 V | 85 C | low |
| ff_1v9_cold_high | ff | 1.9 V | -20 C | high |
| ss_1v7_cold_low | ss | 1.7 V | -20 C | low |
| ss_1v7_hot_low | ss | 1.7 V | 85 C | low |
| ss_1v7_hot_high | ss | 1.7 V | 85 C | high |

## Last run

The table below is written by doc/results.tcl from the values of the last `make crossings`, which runs benches/crossings.toml (the configuration of signoff/tia.toml with these five points as its corners). The front end is extracted whole from tia_afe's layout, with the straps between its blocks. The test mirror's, the sampler's and the comparator's own benches are not run at these points. Each is judged in its own configuration at the five corners, and their function at these points is in the top bench. The phase margin is the worst of 16 mismatch samples, and every other row is one run without mismatch. A row is judged against the specification's limit as if the point were a corner.

<!-- run of crossings: begin (written by doc/stamp.tcl) -->
Made at commit ad86e65, with uncommitted changes.
<!-- run of crossings: end -->

<!-- results of crossings: begin (written by doc/results.tcl) -->
| Row | Limit | ff_1v7_hot_low | ff_1v9_cold_high | ss_1v7_cold_low | ss_1v7_hot_low | ss_1v7_hot_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 8.0, at most 12.0 kOhm | 8.725 | 11.12 | 8.194 | 8.632 | 11.54 | 8.194 | front end extracted whole | met |
| bandwidth | at least 35.0 MHz | 42.66 | 44.93 | 42.54 | 40.91 | 41.26 | 40.91 | front end extracted whole | met |
| peaking | at most 1.5 dB | 0.047 | 0.007 | 0.064 | 0.057 | 0.008 | 0.064 | front end extracted whole | met |
| noise | at most 70.0 nA | 14.65 | 11.87 | 12.32 | 14.77 | 14.64 | 14.77 | front end extracted whole | met |
| supply_current | at most 10.0 mA | 6.747 | 4.505 | 4.511 | 5.981 | 4.607 | 6.747 | front end extracted whole | met |
| selftest_match | at most 3.0 % | 0.0647 | 0.7112 | 0.1332 | 0.1401 | 0.9818 | 0.9818 | front end extracted whole | met |
| function_typical | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| function_corners | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | front end extracted whole | met |
| startup | at least 5.0 uA | 27.13 | 15.18 | 18.02 | 25.19 | 18.85 | 15.18 | front end extracted whole | met |
| relief_cin | at least 0.0, at most 10.0 % | 2.287 | 5.418 | 2.028 | 2.047 | 3.108 | 5.418 | front end extracted whole | met |
| relief_bw | at least 0.0, at most 20.0 % | 3.949 | 6.396 | 3.193 | 3.124 | 3.685 | 6.396 | front end extracted whole | met |
| return_loop | at least 20.0 dB | 32.15 | 32.7 | 31.03 | 31.21 | 31.41 | 31.03 | front end extracted whole | met |
| phase_margin | at least 45.0 deg | 73.97 | 59.55 | 74.65 | 74.49 | 63.95 | 59.55 | front end extracted whole | met |
| selftest_pass | at least 1.0 | | | | | | | | not measured |
| model_agreement | at least 0.0, at most 10.0 % | | | | | | | | not measured |
| eye | at least 70.0 % | | | | | | | | not measured, stretch |
| logic_bench | at most 0.0 | | | | | | | | not measured |
| logic_reset | at most 0.0 | | | | | | | | not measured |
| flow_setup | at least 0.0 ns | | | | | | | | not measured |
| flow_hold | at least 0.0 ns | | | | | | | | not measured |
| flow_violations | at most 0.0 | | | | | | | | not measured |
| selftest_edges | at most 20.0 mV | | | | | | | | not measured |
<!-- results of crossings: end -->

Every row in the table holds at the five points. The self-test's pass bit, its decision edges, the model, the logic and the flow, which are judged over mismatch samples or at no corner, are not run there. The lowest transimpedance is 8.19 kOhm at ss_1v7_cold_low, 2.4 % above its bound, and the highest 11.54 kOhm at ss_1v7_hot_high. The narrowest bandwidth at the trimmed code is 40.9 MHz at ss_1v7_hot_low, and the worst phase margin 59.55 deg at ff_1v9_cold_high. The RL current return stays at least 31.03 dB below unity (ss_1v7_cold_low). The relief bench gives Ga at code 8 from 16.67 (ss_1v7_cold_low) to 22.48 (ff_1v9_cold_high), so over these points and the five corners (18.29 to 21.60) (Ga max - 1)/(Ga min - 1) is 1.37, inside the 1.49 that the bank is sized for.
