# Crossings of the operating ranges

The five locked corners leave out some legal combinations of process, supply, temperature and passives. We run each block's shortest bench once at five of them, with `make crossings`, before the corners count as closed. Two of these points sit nearest their limits: ss at 1.7 V and -20 C with low passives gives the lowest transimpedance, and ff at 1.7 V and 85 C with low passives gives the weakest relief, so the trim needs its highest code there.

| Point | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_1v7_hot_low | ff | 1.7 V | 85 C | low |
| ff_1v9_cold_high | ff | 1.9 V | -20 C | high |
| ss_1v7_cold_low | ss | 1.7 V | -20 C | low |
| ss_1v7_hot_low | ss | 1.7 V | 85 C | low |
| ss_1v7_hot_high | ss | 1.7 V | 85 C | high |

## Last run

The table below is written by doc/results.tcl from the values of the last `make crossings`, which runs benches/crossings.toml (the configuration of signoff/tia.toml with these five points as its corners). The core is extracted from its layout and the other blocks are schematics. The phase margin is the worst of 16 mismatch samples, and every other row is one run without mismatch. A row is judged against the specification's limit as if the point were a corner.

<!-- results of crossings: begin (written by doc/results.tcl) -->
<!-- results of crossings: end -->
