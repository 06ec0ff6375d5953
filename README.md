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

Every figure below is from one run of `signoff run signoff/tia.toml` on the schematic (no layout is drawn yet), at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high resistors and capacitors) and ff_hot (ff, 1.9 V, 85 C, low resistors and capacitors). The worst value over the corners (and the mismatch samples, where the row has them) is given. The trim bench's chosen code is shown with its bandwidth.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Worst | Status |
|---|---|---|---|---|---|---|---|
| Midband transimpedance, untrimmed, code 8 | ac | 8 to 12 kOhm | 10.23 | 11.04 | 9.24 | 11.04 kOhm at ss_cold | met |
| Bandwidth at the trimmed code | trim | at least 35 MHz | 40.85 (code 4) | 41.07 (code 3) | 40.56 (code 12) | 40.56 MHz at ff_hot | met |
| Peaking at the trimmed code | trim | at most 1.5 dB | 0.03 | 0.02 | 0.05 | 0.05 dB at ff_hot | met |
| Input-referred noise, 1 kHz to 35 MHz | trim | at most 70 nA | 12.4 | 11.5 | 13.8 | 13.8 nA at ff_hot | met |
| Relief-loop phase margin, every code, 16 mismatch samples | stability | at least 45 deg | 60.2 | 49.4 | 74.0 | 49.4 deg at ss_cold, code 15 | met |
| Supply current at 1.8 V | top | at most 10 mA | 4.03 | 2.87, not judged | 5.72, not judged | 4.03 mA at tt | met |
| Test step against the photodiode-path transimpedance | top | at most 3 % | 0.30 | 0.33 | 1.00 | 1.00 % at ff_hot | met |
| Self-test pass bit, 8 mismatch samples | top | set | set | set | set | set in all 24 samples | met |
| Whole circuit does its job (self-test and a 16-bit PRBS7 pattern) | top | 1 | 1 | 1 | 1 | 1 | met |
| Bias start-up after 100 ns and 100 us ramps | startup | at least 5 uA | 19.9 | 14.0 | 28.9 | 14.0 uA at ss_cold | met |
| Input capacitance against Cp + Cf(1 - Ga) | relief | at most 10 % | 0.004 | 0.029 | 0.0002 | 0.029 % at ss_cold | met |
| Bandwidth against (1 + L0)/(2 pi Rf Cin), every code | relief | at most 20 % | 29.6 | 91.9 | 21.6 | 91.9 % at ss_cold | missed, pending |
| Model bandwidth against the transistors | model | at most 10 % |  |  |  | no model yet | pending |
| Sequencer bench and reset test around the model | logic | 0 failures, 0 unknown |  |  |  | not built yet | pending |
| Sequencer placed and timed (setup, hold, violations) | flow | no negative slack, 0 violations |  |  |  | not built yet | pending |

Rows that are missed, and the parts not built yet, stand in [signoff/pending](signoff/pending) with their reasons. The behavioural model, the sequencer's own sign-off bench and its placed layout, and the benches on the drawn core are still to come. The core is drawn and passes DRC and LVS in [signoff/tia_core.toml](signoff/tia_core.toml).

## Commands

```
make demo    # the whole front end at tt, with the sequencer in the loop: pass bit, test step, output levels
make layout  # the core's layout from layout/tia_core.tcl into build/layout/ (Magic)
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
| Magic 8.3 | draws the core from the kit's device generators |
| sky130A under PDK_ROOT | device models, and the generators and rule decks for the core's layout |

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
| layout/ | the Magic script that draws the core |
| tests/ | Tcl tests, their cases, and the planted faults |
