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

## Results

Every figure below is from one run of `signoff run signoff/tia.toml` on the schematic (no layout is drawn yet), at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high resistors and capacitors) and ff_hot (ff, 1.9 V, 85 C, low resistors and capacitors). The worst value over the corners (and the mismatch samples, where the row has them) is given.

RESULTS_TABLE

Rows that are missed, and the parts not built yet, stand in [signoff/pending](signoff/pending) with their reasons. The behavioural model, the sequencer's own sign-off bench and its placed layout, and the drawn core are still to come.

## Commands

```
make demo    # the whole front end at tt, with the sequencer in the loop: pass bit, test step, output levels
make test    # what CI runs: RTL checks, the sequencer bench, signoff run on every configuration, Tcl tests
```

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, and the sequencer through d_cosim |
| Verilator | builds the sequencer for d_cosim (`ngspice vlnggen`) |
| Icarus Verilog | the sequencer's self-checking bench |
| tclsh with tcllib | the trim bench, the measurement procedures and their tests |
| sky130A under PDK_ROOT | device models |

`.ci/run` installs the Debian packages it uses and checks that the others are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; tia_afe is the analog top and tia_ip adds the sequencer |
| benches/ | ngspice decks and the trim bench (Tcl) |
| rtl/ | the sequencer, its d_cosim wrapper and its bench |
| meas/ | Tcl measurement procedures used by the trim bench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and failure notes |
| tests/ | Tcl tests, their cases, and the planted faults |
