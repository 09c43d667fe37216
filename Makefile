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

.PHONY: all setup cosim demo test pytest signoff pending tables clean

all: cosim

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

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
# Main job
# ----------------------------------------------------------------------------
demo: setup cosim
	signoff sim signoff/filca.toml ramp --corner tt
	@echo "=== codes, ring phase advance and error per sample (LSB)"
	@cat $(BUILD)/signoff/filca.sim.ramp/spec/ramp/tt/post.log

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup cosim pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

tables:
	$(PYTHON) sizing/sweep_gmid.py
	$(PYTHON) sizing/sweep_vtoi.py
	$(PYTHON) sizing/sweep_ring.py
	$(PYTHON) sizing/sweep_logic.py
	$(PYTHON) sizing/sweep_sampler.py

clean:
	rm -rf $(BUILD)
