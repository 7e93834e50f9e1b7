PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
DRAWN := $(basename $(notdir $(filter-out layout/draw.py layout/plot.py,$(wildcard layout/*.py))))
CONFIG := signoff/anistringdac.toml
JOBS ?= $(shell nproc)

.PHONY: build rtl layout tables netlists test ci main signoff crossings model-records plots clean

build: rtl layout netlists tables

rtl: build/cal_ctrl.vvp

build/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

layout:
	for block in $(DRAWN); do $(PYTHON) layout/$$block.py || exit 1; done

# Generated views must equal the committed ones.
netlists:
	$(PYTHON) ip/dac_core.py
	git diff --exit-code -- ip/dac_core.sp

tables:
	$(PYTHON) -m anistringdac.tables
	git diff --stat --exit-code -- anistringdac/tables

test: layout
	$(PYTHON) -m unittest discover -s tests -t .

# Everything that CI runs: every configuration in signoff/, then the open items.
# The drawn blocks' own configurations run one simulation each beside the models configuration,
# whose last long runs leave cores idle, and their reports follow its own.
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
ci: build test
	status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config -j 1 > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The whole circuit at the typical corner, once. Its mismatch samples run in CI.
main: rtl
	signoff sim $(CONFIG) system --corner tt --samples 0 --out build/main

signoff: build
	signoff run $(CONFIG) -j $(JOBS)

# Shortest benches at the crossings of the specification's ranges, outside CI.
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_hot_highrc,fs_hot_lv,fs_cold,sf_hot,sf_cold,sf_cold_hv
crossings: build
	signoff sim benches/system/crossings.toml vref_ramp tc linereg pd_wake bias_dc refbuf_dc core_dc outbuf_dc digitizer_dc loop_ref loop_out \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# The model's INL and calibrated-offset distributions at every corner, outside CI.
RECORD_CORNERS := tt,ss_cold,ff_hot,fs_hot
model-records: build
	signoff sim benches/system/model_records.toml model_blocks --corner $(RECORD_CORNERS) --samples 20 -j $(JOBS) --out build/model_records
	$(PYTHON) -m anistringdac.model records build/model_records/spec/model_blocks > build/model_records.md
	mv build/model_records.md doc/model_records.md

# The datasheet's plots from the last signoff run, and a plot of each drawn block.
plots: layout
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) layout/plot.py $(DRAWN)

clean:
	rm -rf build
