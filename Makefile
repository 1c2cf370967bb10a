STDCELL   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_BUILD = build/rtl
PYTHON   ?= python3
PYTHON_EXE ?= python3
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build check test rtl cosim rtl_tb netlist_tb logic_reset layout layout_picture crossings crossings_record plots

# CONVERT EIGHT DC INPUTS AT TT
# signoff keeps the bench's output in command.log and prints only the figures
# at the end, so the state of the run is read from its folder every
# PROGRESS_S seconds while signoff runs.
WHOLE_RUN  = build/signoff/mbascal.sim.whole
PROGRESS_S = 60

all: build
	@echo "whole at tt: the transistor converter from zero with the sequencer in co-simulation,"
	@echo "  its calibration and eight DC inputs, then the model on the same inputs (10 to 15 CPU minutes)"
	@echo "signoff sim signoff/mbascal.toml whole --corner tt --out $(WHOLE_RUN)"
	@start=$$(date +%s); \
	signoff sim signoff/mbascal.toml whole --corner tt --out $(WHOLE_RUN) & run=$$!; \
	waited=0; while kill -0 $$run 2>/dev/null; do \
	  sleep 2; waited=$$((waited + 2)); \
	  if [ $$waited -ge $(PROGRESS_S) ] && kill -0 $$run 2>/dev/null; then \
	    waited=0; $(PYTHON) -m mbascal.progress $(WHOLE_RUN)/spec/whole/tt --since $$start || true; \
	  fi; \
	done; wait $$run

build: rtl cosim layout

# UNIT TESTS AND SIGN-OFF
check: build test
	$(MAKE) rtl_tb netlist_tb
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo; echo "signoff/pending, what is not met yet:"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# SEQUENCER AS KIT CELLS
rtl: $(RTL_BUILD)/sar_sequencer.spice

$(RTL_BUILD)/sar_sequencer.json: rtl/sar_sequencer.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

$(RTL_BUILD)/sar_sequencer.spice: $(RTL_BUILD)/sar_sequencer.json rtl/write_spice.py
	$(PYTHON) rtl/write_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# DRAWN ARRAY
layout: build/layout/cdac.gds

# A PCell that fails prints ERROR and leaves its cell empty while KLayout goes on.
build/layout/cdac.gds: layout/cdac.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/cdac.py --gds $@ > build/layout/cdac.log 2>&1 || { cat build/layout/cdac.log; rm -f $@; exit 1; }
	@! grep -q "ERROR" build/layout/cdac.log || { cat build/layout/cdac.log; rm -f $@; exit 1; }

layout_picture: layout/cdac.py
	$(PYTHON_EXE) layout/cdac.py --gds build/layout/cdac.gds --png doc/cdac_layout.png

# SEQUENCER FOR D_COSIM
cosim: $(RTL_BUILD)/sar_sequencer_cosim.vvp

$(RTL_BUILD)/sar_sequencer_cosim.vvp: benches/sar_sequencer_cosim.v rtl/sar_sequencer.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $^

# RTL TESTS
rtl_tb: benches/sar_sequencer_tb.sv rtl/sar_sequencer.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/sar_sequencer_tb.vvp $^
	vvp -n $(RTL_BUILD)/sar_sequencer_tb.vvp > $(RTL_BUILD)/sar_sequencer_tb.log
	@grep "^failures = " $(RTL_BUILD)/sar_sequencer_tb.log
	@grep -q "^failures = 0$$" $(RTL_BUILD)/sar_sequencer_tb.log

# The kit's cell models carry zero delays, so this checks function, not timing.
netlist_tb: benches/sar_sequencer_tb.sv $(RTL_BUILD)/sar_sequencer.json
	iverilog -g2012 -o $(RTL_BUILD)/sar_sequencer_netlist_tb.vvp benches/sar_sequencer_tb.sv \
	  $(RTL_BUILD)/sar_sequencer_netlist.v $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v \
	  2> $(RTL_BUILD)/sar_sequencer_netlist_tb.warnings
	vvp -n $(RTL_BUILD)/sar_sequencer_netlist_tb.vvp > $(RTL_BUILD)/sar_sequencer_netlist_tb.log
	@grep "^failures = " $(RTL_BUILD)/sar_sequencer_netlist_tb.log
	@test "$$(grep -c '^before restart: ' $(RTL_BUILD)/sar_sequencer_netlist_tb.log)" = 2 || \
	  { echo "the restart with CAL_EN low did not run at both offsets" >&2; exit 1; }
	@grep -q "^failures = 0$$" $(RTL_BUILD)/sar_sequencer_netlist_tb.log

logic_reset:
	$(PYTHON) benches/logic_reset.py

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# BLOCK BENCHES AT THE CROSSINGS
# Outside CI. Each crossing gets its own run folders, so signoff judges the rows
# at that crossing alone, and a failed crossing still leaves its log. Only the
# offset bench takes --samples, because signoff would otherwise draw 30 samples
# of every bench in the call.
CROSSINGS        = slow_cold fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES = startup comparator_noise sample_ron dac_settle
CROSSING_SAMPLED = comparator_offset
CROSSING_RUNS    = build/crossings
CROSSING_JOBS    = 2

crossings:
	mkdir -p $(CROSSING_RUNS)/logs
	git rev-parse HEAD > $(CROSSING_RUNS)/logs/tree
	git status --porcelain --untracked-files=no >> $(CROSSING_RUNS)/logs/tree
	@for corner in $(CROSSINGS); do \
	  start=$$(date -u +%s); \
	  echo "signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(CROSSING_JOBS)"; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(CROSSING_JOBS) \
	    --out $(CROSSING_RUNS)/$$corner > $(CROSSING_RUNS)/logs/$$corner.log 2>&1; \
	  single=$$?; \
	  echo "signoff sim benches/crossings.toml $(CROSSING_SAMPLED) --corner $$corner --samples 30 -j $(CROSSING_JOBS)"; \
	  signoff sim benches/crossings.toml $(CROSSING_SAMPLED) --corner $$corner --samples 30 -j $(CROSSING_JOBS) \
	    --out $(CROSSING_RUNS)/$$corner.samples >> $(CROSSING_RUNS)/logs/$$corner.log 2>&1; \
	  sampled=$$?; \
	  echo "$$single $$sampled $$start $$(date -u +%s)" > $(CROSSING_RUNS)/logs/$$corner.status; \
	done
	$(MAKE) crossings_record

crossings_record:
	$(PYTHON) benches/crossings.py --runs $(CROSSING_RUNS) --output doc/crossings.rst \
	  --benches "$(CROSSING_BENCHES)" --sampled "$(CROSSING_SAMPLED)" $(CROSSINGS)

# WHOLE CONVERTER ON COMPARATOR MISMATCH
# Outside CI, at tt: the plain run of whole and the two samples of OFFSET_SEED,
# about 10 CPU minutes each. The seed was screened for a comparator offset above
# 3 mV. The record is written even when a row fails.
OFFSET_SEED = 10
OFFSET_RUNS = build/offset_crossing
OFFSET_JOBS = 3

.PHONY: offset_crossing

offset_crossing: build
	mkdir -p $(OFFSET_RUNS)/logs
	git rev-parse HEAD > $(OFFSET_RUNS)/logs/tree
	git status --porcelain --untracked-files=no >> $(OFFSET_RUNS)/logs/tree
	start=$$(date -u +%s); \
	signoff sim benches/crossings.toml whole --corner tt --seed $(OFFSET_SEED) -j $(OFFSET_JOBS) \
	  --out $(OFFSET_RUNS)/run > $(OFFSET_RUNS)/logs/signoff.log 2>&1; \
	status=$$?; \
	echo "$$start $$(date -u +%s) $$status" > $(OFFSET_RUNS)/logs/times
	mkdir -p doc/records
	$(PYTHON) benches/offset_crossing.py --runs $(OFFSET_RUNS) --seed $(OFFSET_SEED) --jobs $(OFFSET_JOBS) \
	  --output doc/records/offset_crossing.rst

# MODEL RECORDS
# Outside CI. model_cal runs at every corner, model_cp and model_mc at
# RECORD_CORNER. Each writes its record in doc/records/ whether its rows are
# met or missed, and then ends with the status of signoff sim, so `make -k
# records` is needed to run all three past a missed row. A run that stops
# writes none.
RECORD_RUNS   = build/records
RECORD_CORNER = tt

.PHONY: model_cal model_cp model_mc records

records: model_cal model_cp model_mc

model_cal: layout
	status=0; signoff sim model/records.toml $@ -j 1 --out $(RECORD_RUNS)/$@ || status=$$?; \
	  mkdir -p doc/records && \
	  $(PYTHON) -m mbascal.records write --run $(RECORD_RUNS)/$@ --bench $@ --output doc/records/$@.rst \
	    --command "make $@" && exit $$status

model_cp model_mc: layout
	status=0; signoff sim model/records.toml $@ --corner $(RECORD_CORNER) --out $(RECORD_RUNS)/$@ || status=$$?; \
	  mkdir -p doc/records && \
	  $(PYTHON) -m mbascal.records write --run $(RECORD_RUNS)/$@ --bench $@ --output doc/records/$@.rst \
	    --command "make $@" && exit $$status

# DATASHEET PLOTS
# Outside CI: the model bench at tt, then its spectrum and its DNL and INL.
plots: layout
	signoff sim signoff/mbascal.toml model --corner tt --out build/plots
	$(PYTHON) -m mbascal.plots --run build/plots/spec/model/tt --output doc \
	  --label "model, tt, extracted array; make plots, $$(date -u +%F), tree $$(git rev-parse --short HEAD)"
