# Datasheet plots

Every PNG file here is written by `make plots` (doc/plots.tcl with gnuplot, and doc/plots_layout.py with KLayout for the layout) and is committed with that generator. Do not edit them by hand. Each one names in its title the commit the generator ran at, and carries a PNG text comment that names the run folder it was drawn from and that commit too.

| File | Netlist | Make target | Run |
|---|---|---|---|
| response.png | front end extracted whole | plots-response | `signoff sim signoff/tia.toml trim --corner tt,ss_cold,ff_hot,ff_hot_high,tt_cold_high --samples 0 -j 2 --out build/plots/trim` |
| noise.png | front end extracted whole | plots-response | the same trim runs |
| selftest.png | front end extracted whole | plots-selftest | `signoff sim signoff/tia.toml top --corner tt --samples 0 --out build/plots/top` |
| ambient.png | front end extracted whole | plots-ambient | `signoff sim signoff/tia.toml ambient_step --corner tt --samples 0 --out build/plots/ambient_step` |
| layout_tia_afe.png | drawn layout | plots-layout | build/layout/tia_afe.gds from `make layout` |
| layout.png | drawn layout | plots-layout | build/layout/tia_core.gds from `make layout` |
| layout_tia_bias.png, layout_st_inject.png, layout_st_sampler.png, layout_st_comparator.png, layout_tia_dcc.png | drawn layout | plots-layout | build/layout/CELL.gds of each block from `make layout` |
| eye.png | behavioural model | plots-eye | `signoff sim signoff/tia.toml model --corner tt --out build/plots/model` |

The transimpedance and noise plots show each corner at the Cf code that its trim run chose (the `cf_code` line of its log). The gnuplot data and commands behind each plot are left in build/plots/gnuplot/.

`make plots` needs gnuplot with the pngcairo terminal, and KLayout. The eye plot needs the model bench in signoff/tia.toml, and `make plots-eye` stops with a message until it is there. The other plots can be made without it.
