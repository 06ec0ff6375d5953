# TIA front end: sequencer build, benches and sign-off

RTL      := rtl/tia_seq.sv
COSIM_SV := rtl/tia_seq_cosim.sv $(RTL)
COSIM_SO := build/cosim/tia_seq_cosim.so
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS := ff_1v7_hot_low,ff_1v9_cold_high,ss_1v7_cold_low,ss_1v7_hot_low,ss_1v7_hot_high
CROSSING_BENCHES := ac trim relief return startup top

.PHONY: all rtl-check logic cosim layout demo signoff unit test crossings results characterise clean
all: rtl-check logic cosim

rtl-check:
	mkdir -p build/rtl-check
	iverilog -g2012 -Wall -o build/rtl-check/tia_seq.vvp $(RTL)
	verilator --lint-only -Wall $(RTL)
	verilator --lint-only -Wall --top-module tia_seq_cosim $(COSIM_SV)

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tia_seq_tb.vvp rtl/tia_seq_tb.sv $(RTL)
	vvp -n build/logic/tia_seq_tb.vvp

# vlnggen names its output after the first *.v argument, so with only *.sv
# sources it writes build/cosim/.so, renamed here. The grep fails the build
# if its compile line ever carries -march=native.
cosim: $(COSIM_SO)
$(COSIM_SO): $(COSIM_SV)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module tia_seq_cosim \
	    $(addprefix ../../,$(COSIM_SV)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	! grep -n 'march=native' build/cosim/vlnggen.log
	mv build/cosim/.so $@

# the sequencer through the stock OpenROAD flow, as the flow bench runs it
.PHONY: flow
flow:
	tclsh flow/run.tcl build/flow

# Block layouts from their Magic scripts, which share layout/draw.tcl, and the
# analog top, which places the blocks' saved cells and writes its LEF with its
# GDS. Magic exits 0 after a Tcl error, so each log is searched and each output
# must be new.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
BLOCK_LAYOUTS := $(filter-out build/layout/tia_afe.gds,$(LAYOUTS))
TOP_LEF := build/layout/tia_afe.lef
layout: $(LAYOUTS) $(TOP_LEF)
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	    > build/layout/$*.log 2>&1 < /dev/null
	! grep -n 'Error parsing' build/layout/$*.log
	test -f $@
build/layout/tia_afe.gds: $(BLOCK_LAYOUTS)
$(TOP_LEF): build/layout/tia_afe.gds
	test -f $@

# whole front end at tt, with the sequencer in the loop; it fails unless the
# self-test passes
demo: $(COSIM_SO) $(LAYOUTS)
	signoff sim signoff/tia.toml top --corner tt --samples 0 --out build/demo
	@grep -E '^dark level|^(pass|step_mv|match_pct|idd_ma|job) = ' build/demo/spec/top/tt/run.log
	@grep -q '^pass = 1$$' build/demo/spec/top/tt/run.log

# Every configuration runs even after one fails, so that a run reports them
# all, and the target fails if any did.
signoff: $(COSIM_SO) $(LAYOUTS) $(TOP_LEF)
	@failed=""; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || failed="$$failed $$config"; \
	done; \
	echo "== open items (signoff/pending)"; \
	grep -v '^#' signoff/pending | grep .; \
	if [ -n "$$failed" ]; then echo "== signoff failed:$$failed"; exit 1; fi

# the front end's shorter benches at the crossings that the locked corners leave
# out, with the phase margin's mismatch samples; a missed row is recorded in
# the table, not stopped on
crossings: $(COSIM_SO) $(LAYOUTS)
	rm -rf build/crossings && mkdir -p build/crossings
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j 6 --out build/crossings/once > build/crossings/once.log 2>&1
	-signoff sim benches/crossings.toml stability --corner $(CROSSINGS) \
	    -j 6 --out build/crossings/stability > build/crossings/stability.log 2>&1
	grep -hE '^row ' build/crossings/once.log build/crossings/stability.log
	{ cat build/crossings/once/spec/values.csv; \
	  tail -n +2 build/crossings/stability/spec/values.csv; } > build/crossings/values.csv
	tclsh doc/results.tcl build/crossings/values.csv crossings doc/crossings.md "{front end extracted whole}" \
	    signoff/tia.limits.toml signoff/tia.toml
	tclsh doc/stamp.tcl doc/crossings.md crossings $$(git rev-parse --short HEAD) \
	    $$(git diff --quiet HEAD -- . ':!doc/crossings.md' && echo 0 || echo 1)

CORNERS := tt ss_cold ff_hot ff_hot_high tt_cold_high
TRIM_LOGS = $(foreach corner,$(CORNERS),$(corner)=build/signoff/tia/spec/trim/$(corner)/command.log)
TRIM_FIGURES := {cf_code {Trimmed Cf code}} {bw_mhz {Bandwidth (MHz)}} \
    {peaking_db {Peaking (dB)}} {inoise_na {Input noise, 1 kHz to 35 MHz (nA)}}

KEY_ENTRIES := {transimpedance {Transimpedance before trim (code 8)}} \
    {bandwidth {Bandwidth at the trimmed code}} {peaking {Peaking at the trimmed code}} \
    {noise {Input noise, 1 kHz to 35 MHz}} {supply_current {Supply current}} \
    {figure:tia_afe.area_um2 {Area of the front end} um2}

# what each row ran on, where it is not the front end extracted whole
TIA_NETLISTS := {front end extracted whole} {model_agreement=model against the extracted front end} \
    {eye=model} {logic_bench=RTL with the model} {logic_reset=RTL with the model} \
    {flow_setup=sequencer placed and routed} {flow_hold=sequencer placed and routed} \
    {flow_violations=sequencer placed and routed}

BLOCKS := tia_afe tia_core tia_bias st_inject st_sampler st_comparator tia_dcc

# the results tables of the README and the datasheet, from the values and
# trim logs of the last signoff run of each configuration
results:
	for file in README.md doc/datasheet.md; do \
	    tclsh doc/results.tcl build/signoff/tia/spec/values.csv tia $$file \
	        "$(TIA_NETLISTS)" signoff/tia.limits.toml signoff/tia.toml || exit 1; \
	    for block in $(BLOCKS); do \
	        tclsh doc/results.tcl build/signoff/$$block/spec/values.csv $$block $$file \
	            "{extracted}" signoff/$$block.toml || exit 1; \
	    done; \
	done
	for file in README.md doc/datasheet.md; do \
	    tclsh doc/keys.tcl $$file tia build/signoff/tia/spec/values.csv \
	        build/signoff/tia_afe/report.json "$(KEY_ENTRIES)" || exit 1; \
	done
	tclsh doc/figures.tcl doc/datasheet.md trim "$(TRIM_FIGURES)" $(TRIM_LOGS)
	tclsh doc/cputime.tcl README.md build/signoff build/ci_cpu.txt

# the datasheet's receiver figures, each corner at the code that the last
# signoff run's trim bench chose for it
RECEIVER_FIGURES := {supply_db_1mhz {Supply gain at 1 MHz (dB)}} \
    {supply_db_35mhz {Supply gain at 35 MHz (dB)}} \
    {linear_ua {Photocurrent at 1 dB compression (uA)}} \
    {linear_swing_mv {Output swing at 1 dB compression (mV)}} \
    {overload_out_v {Output during a 500 uA overload (V)}} \
    {recovery_ns {Recovery to 10 mV after the overload (ns)}}

# A run with --at names its folder after the value too, so each corner has
# its own --out and the one log under it is taken.
characterise: $(LAYOUTS)
	@logs=""; \
	for corner in $(CORNERS); do \
	    trim=build/signoff/tia/spec/trim/$$corner/command.log; \
	    code=$$(sed -n 's/^cf_code = //p' $$trim 2>/dev/null | tail -n 1); \
	    test -n "$$code" || { echo "no trimmed code in $$trim: run make test first"; exit 1; }; \
	    echo "== receiver at $$corner, code $$code"; \
	    signoff sim signoff/tia.toml receiver --corner $$corner --samples 0 --at code=$$code \
	        --out build/receiver/$$corner || exit 1; \
	    log=$$(echo build/receiver/$$corner/spec/receiver/*/run.log); \
	    test -f "$$log" || { echo "no run log under build/receiver/$$corner"; exit 1; }; \
	    logs="$$logs $$corner=$$log"; \
	done; \
	tclsh doc/figures.tcl doc/datasheet.md receiver "$(RECEIVER_FIGURES)" $$logs

unit:
	tclsh tests/run.tcl

# the Tcl tests run even when sign-off fails, and close the log
test: rtl-check logic $(COSIM_SO)
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	    tclsh tests/run.tcl || status=1; exit $$status

# datasheet plots into doc/plots, each from runs of its own under build/plots
PLOT_CORNERS := tt,ss_cold,ff_hot,ff_hot_high,tt_cold_high
LAYER_COLOURS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: plots plots-response plots-selftest plots-ambient plots-layout plots-eye

plots: plots-response plots-selftest plots-ambient plots-layout
	$(MAKE) --no-print-directory plots-eye

plots-response: $(LAYOUTS)
	signoff sim signoff/tia.toml trim --corner $(PLOT_CORNERS) --samples 0 -j 2 \
	    --out build/plots/trim
	tclsh doc/plots.tcl response build/plots/trim doc/plots/response.png
	tclsh doc/plots.tcl noise build/plots/trim doc/plots/noise.png

plots-selftest: $(COSIM_SO) $(LAYOUTS)
	signoff sim signoff/tia.toml top --corner tt --samples 0 --out build/plots/top
	tclsh doc/plots.tcl selftest build/plots/top doc/plots/selftest.png

plots-ambient: $(LAYOUTS)
	signoff sim signoff/tia.toml ambient_step --corner tt --samples 0 --out build/plots/ambient_step
	tclsh doc/plots.tcl ambient build/plots/ambient_step doc/plots/ambient.png

# one picture a drawn block: doc/plots/layout.png is the core's
plots-layout: $(LAYOUTS)
	rm -rf build/plots/layout && mkdir -p build/plots/layout
	for gds in $(LAYOUTS); do \
	    cell=$$(basename $$gds .gds); \
	    klayout -zz -r doc/plots_layout.py -rd gds=$$gds \
	        -rd lyp=$(LAYER_COLOURS) -rd png=build/plots/layout/$$cell.png || exit 1; \
	    png=doc/plots/layout_$$cell.png; \
	    test $$cell = tia_core && png=doc/plots/layout.png; \
	    tclsh doc/plots.tcl layout build/plots/layout/$$cell.png $$png || exit 1; \
	done

# The eye comes from the model bench, and this target stops with a message
# while tia.toml has none.
plots-eye:
	@grep -qE '^name *= *"model"' signoff/tia.toml \
	    || { echo "plots-eye: signoff/tia.toml has no model bench, so there is no eye to plot"; exit 1; }
	signoff sim signoff/tia.toml model --corner tt --out build/plots/model
	tclsh doc/plots.tcl eye build/plots/model doc/plots/eye.png

clean:
	rm -rf build
