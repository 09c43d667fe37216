# ============================================================================
# Makefile                  Filca build, demo and sign-off
# ============================================================================
PYTHON    ?= python3
NGSPICE   ?= ngspice
VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
BUILD     := build
COSIM     := $(BUILD)/cosim
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL       := rtl/filca_decoder.sv rtl/filca_decoder_cosim.sv
FRONT     := $(BUILD)/layout/filca_counter_front.gds
KLAYOUT   ?= klayout
VERILATOR ?= verilator
MODEL_SV  := model/filca_model.sv
VL_FLAGS  := --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 2

.PHONY: all setup cosim model decoder-bench layout picture demo test pytest signoff pending tables crossings sampler-offset clean

all: cosim layout

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk

# ----------------------------------------------------------------------------
# Decoder for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names the library after the first .v file, so the wrapper is copied
# to a .v name and Verilator is told the sources are SystemVerilog.
cosim: $(COSIM)/filca_decoder_cosim.so

$(COSIM)/filca_decoder_cosim.so: $(RTL)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cp rtl/filca_decoder_cosim.sv $(COSIM)/filca_decoder_cosim.v
	cp rtl/filca_decoder.sv $(COSIM)/
	cd $(COSIM) && $(NGSPICE) $(VLNGGEN) -- -sv --top-module filca_decoder_cosim \
	    filca_decoder_cosim.v filca_decoder.sv > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	test -f $@ || (tail -30 $(COSIM)/vlnggen.log; exit 1)

# ----------------------------------------------------------------------------
# Behavioural model and decoder bench
# ----------------------------------------------------------------------------
# Both instantiate the decoder RTL itself, so a change to it rebuilds them.
model: $(BUILD)/model/filca_model

$(BUILD)/model/filca_model: $(MODEL_SV) model/filca_model_top.sv rtl/filca_decoder.sv
	rm -rf $(BUILD)/model && mkdir -p $(BUILD)/model
	$(VERILATOR) $(VL_FLAGS) --top-module filca_model_top -Mdir $(BUILD)/model/obj -o ../filca_model \
	    $^ > $(BUILD)/model/verilator.log 2>&1 || (tail -30 $(BUILD)/model/verilator.log; exit 1)

decoder-bench: $(BUILD)/decoder_bench/decoder_bench

$(BUILD)/decoder_bench/decoder_bench: $(MODEL_SV) benches/decoder_bench.sv rtl/filca_decoder.sv
	rm -rf $(BUILD)/decoder_bench && mkdir -p $(BUILD)/decoder_bench
	$(VERILATOR) $(VL_FLAGS) --top-module decoder_bench -Mdir $(BUILD)/decoder_bench/obj -o ../decoder_bench \
	    $^ > $(BUILD)/decoder_bench/verilator.log 2>&1 || (tail -30 $(BUILD)/decoder_bench/verilator.log; exit 1)

# ----------------------------------------------------------------------------
# Counter front layout
# ----------------------------------------------------------------------------
# The drawing reads the schematics, so a change to them redraws the front.
layout: $(FRONT)

$(FRONT): layout/draw_counter_front.py spice/filca_counter_front.spice spice/filca_tff.spice spice/filca_dff.spice
	$(PYTHON) layout/draw_counter_front.py $@

picture: $(FRONT)
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(FRONT) -rd png=doc/counter_front_layout.png

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
demo: setup cosim
	@echo "=== converting the eight-sample ramp at tt, whole circuit on transistors"
	@echo "=== one ngspice run of 10.7 us, about 8 to 10 minutes on an idle machine with no output until it ends"
	signoff sim signoff/filca.toml ramp --corner tt
	@echo "=== codes, ring phase advance and error per sample (LSB)"
	@cat $(BUILD)/signoff/filca.sim.ramp/spec/ramp/tt/post.log

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup cosim pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench at the crossings of process, supply, temperature
# and passives that the specification's ranges allow. Results are recorded in
# the crossings note.
# The start-up bench runs two cases at once of its own, so it follows the decks
# in a call of its own to keep a shared machine to two simulations at a time.
CROSSINGS      := ss_cold_rc_nom ff_hot_low_vdd ss_cold_rc_low ff_hot_rc_high
CROSSING_DECKS := vco sampler counter

crossings: setup cosim layout
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
	    echo "=== crossing $$corner"; \
	    signoff sim benches/sweeps.toml $(CROSSING_DECKS) --corner $$corner -j 2 \
	        --out $(BUILD)/crossings/$$corner 2>&1 | tee $(BUILD)/crossings/$$corner.log; \
	    FILCA_STARTUP_JOBS=2 signoff sim benches/sweeps.toml startup --corner $$corner -j 1 \
	        --out $(BUILD)/crossings/$${corner}_startup 2>&1 | tee $(BUILD)/crossings/$${corner}_startup.log; \
	done

sampler-offset: setup
	@mkdir -p $(BUILD)/sweeps
	@for corner in tt ss_cold ff_hot; do \
	    signoff sim benches/sweeps.toml sampler_offset --corner $$corner --samples 16 \
	        --out $(BUILD)/sweeps/offset_$$corner 2>&1 | tee $(BUILD)/sweeps/offset_$$corner.log; \
	done

tables:
	$(PYTHON) sizing/sweep_gmid.py
	$(PYTHON) sizing/sweep_vtoi.py
	$(PYTHON) sizing/sweep_ring.py
	$(PYTHON) sizing/sweep_logic.py
	$(PYTHON) sizing/sweep_sampler.py

clean:
	rm -rf $(BUILD)
