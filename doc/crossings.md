# Crossings of the operating ranges

The five locked corners leave out some legal combinations of process, supply, temperature and passives. We run each block's shortest bench once at five of them, with `make crossings`, before the corners count as closed. Two of these points sat nearest their limits in the first cut: ss at 1.7 V and -20 C with low passives gives the lowest transimpedance, and ff at 1.7 V and 85 C with low passives gave the weakest relief, where the trim needed its top code. Both are run again on the extracted core after every change of Ga, Rf, the bank or the layout.

| Point | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_1v7_hot_low | ff | 1.7 V | 85 C | low |
| ff_1v9_cold_high | ff | 1.9 V | -20 C | high |
| ss_1v7_cold_low | ss | 1.7 V | -20 C | low |
| ss_1v7_hot_low | ss | 1.7 V | 85 C | low |
| ss_1v7_hot_high | ss | 1.7 V | 85 C | high |

## Last run

The table below is written by doc/results.tcl from the values of the last `make crossings`, which runs benches/crossings.toml (the configuration of signoff/tia.toml with these five points as its corners). The core is extracted from its layout and the other blocks are schematics. The phase margin is the worst of 16 mismatch samples, and every other row is one run without mismatch. A row is judged against the specification's limit as if the point were a corner.

<!-- run of crossings: begin (written by doc/stamp.tcl) -->
Not yet stamped.
<!-- run of crossings: end -->

<!-- results of crossings: begin (written by doc/results.tcl) -->
| Row | Limit | ff_1v7_hot_low | ff_1v9_cold_high | ss_1v7_cold_low | ss_1v7_hot_low | ss_1v7_hot_high | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 8.0, at most 12.0 kOhm | 8.723 | 11.12 | 8.196 | 8.633 | 11.54 | 8.196 | core extracted | met |
| bandwidth | at least 35.0 MHz | 42.17 | 44.32 | 42.43 | 40.73 | 41.09 | 40.73 | core extracted | met |
| peaking | at most 1.5 dB | 0.049 | 0.009 | 0.066 | 0.058 | 0.009 | 0.066 | core extracted | met |
| noise | at most 70.0 nA | 14.68 | 11.9 | 12.33 | 14.78 | 14.65 | 14.78 | core extracted | met |
| supply_current | at most 10.0 mA | 6.72 | 4.482 | 4.542 | 6.008 | 4.628 | 6.72 | core extracted | met |
| selftest_match | at most 3.0 % | 0.01412 | 0.6595 | 0.04152 | 0.05611 | 0.9153 | 0.9153 | core extracted | met |
| function_typical | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | core extracted | met |
| function_corners | at least 1.0 | 1 | 1 | 1 | 1 | 1 | 1 | core extracted | met |
| startup | at least 5.0 uA | 27.6 | 15.24 | 17.3 | 24.77 | 18.78 | 15.24 | core extracted | met |
| relief_cin | at least 0.0, at most 10.0 % | 2.252 | 5.207 | 2.037 | 2.046 | 3.094 | 5.207 | core extracted | met |
| relief_bw | at least 0.0, at most 20.0 % | 4.408 | 6.368 | 3.687 | 3.559 | 3.874 | 6.368 | core extracted | met |
| phase_margin | at least 45.0 deg | 74.15 | 60.07 | 74.69 | 74.53 | 64.03 | 60.07 | core extracted | met |
<!-- results of crossings: end -->

Every row in the table holds at the five points. The self-test's pass bit and its decision edges, which are judged over mismatch samples, are not run there. The lowest transimpedance is 8.20 kOhm at ss_1v7_cold_low, 2.4 % above its bound, and the highest 11.54 kOhm at ss_1v7_hot_high. The trim bench picks code 0 at four of the points and code 4 at ss_1v7_hot_high, and ff_1v7_hot_low reaches 42.2 MHz at code 0, so the weak end no longer leans on the top code. The relief bench gives Ga at code 8 from 16.7 (ss_1v7_cold_low) to 22.3 (ff_1v9_cold_high).
