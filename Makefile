# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the Popsca channel
# ----------------------------------------------------------------------------
PYTHON  ?= python3
# one more job than cores, so the nine channel runs of the mismatch row go in one wave on 8 cores
JOBS    ?= $(shell echo $$(( $$(nproc) + 1 )))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/popsca_ctrl.sv rtl/popsca_ctrl_cosim.sv

.PHONY: all rtl layout flow tb pytest signoff test conversion sizing noise-budget crossings cal-seeds enc-sweep datasheet plots clean

all: rtl layout

# ---------------------------------------------------------------- logic
rtl: build/rtl/popsca_ctrl.vvp

build/rtl/popsca_ctrl.vvp: $(RTL) rtl/build.sh
	sh rtl/build.sh

tb:
	bash tb/run_tb.sh

# ---------------------------------------------------------------- layout
layout: build/layout/csa_core.gds

build/layout/csa_core.gds: layout/csa_core.py circuits/csa_core.spice
	$(PYTHON) layout/csa_core.py

doc/csa_core_layout.png: build/layout/csa_core.gds layout/csa_core_png.py
	$(PYTHON) layout/csa_core_png.py

# ---------------------------------------------------------------- flow
# the routed controller with its timing and power, which the flow bench and
# the whole-channel bench's power read
FLOW_SOURCES := rtl/popsca_ctrl.sv $(wildcard flow/*)

flow: build/flow/figures.txt

build/flow/figures.txt: $(FLOW_SOURCES)
	sh flow/run.sh

# ---------------------------------------------------------------- tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout flow
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: rtl tb pytest signoff

# ---------------------------------------------------------------- design runs
conversion: rtl layout flow
	signoff sim signoff/popsca.toml channel_mid_trim --corner tt --samples 0

sizing:
	$(PYTHON) model/enc_sizing.py

# A/B runs of the enc bench, one source made noiseless at a time
noise-budget:
	$(PYTHON) measure/noise_budget.py --jobs $(JOBS)

# each block's shortest bench at the crossing corners, recorded in doc/crossings.rst
crossings: rtl layout
	$(PYTHON) measure/crossings.py --jobs $(JOBS)

# the trim search over noise seeds at the mismatch samples and three crossings,
# recorded in doc/cal_seeds.rst
cal-seeds: rtl layout
	$(PYTHON) measure/cal_seeds.py --jobs $(JOBS)

# ENC against sensor capacitance at tt and fast_hot, recorded in doc/enc_vs_cdet.rst and doc/enc_vs_cdet.png
enc-sweep: layout
	$(PYTHON) measure/enc_sweep.py --jobs 2

# doc/datasheet.rst and the README's row tables from the runs of the last
# `make test` and of the trigger_noise bench, which no row uses; RUN names
# the test run
datasheet: layout
	signoff sim signoff/popsca.toml trigger_noise --corner tt,slow_cold,fast_hot --out build/trigger_noise
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --trigger build/trigger_noise --readme README.md

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
