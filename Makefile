# powdcg: the designer's verbs.
#   make sim BENCH=cg CORNER=tt   one bench at one corner (signoff sim), while designing
#   make column                   the main job: the whole column reading packets in both modes at tt
#   make test                     pytest, then the whole sign-off (signoff run)
#   make signoff                  the whole sign-off alone
#   make tables                   the gm/ID tables from benches/gmid.sp
#   make layout                   the drawn core, build/layout/core.gds and its picture core.png
# Every target sets up what it needs first: a Python venv (numpy, scipy, pytest, matplotlib),
# the sequencer's co-simulation library and its standard-cell netlist, under build/.

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := build/venv
VPY     := $(VENV)/bin/python
BENCH   ?= cg
CORNER  ?= tt
CONFIG  := signoff/powdcg.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup sim column test pytest signoff tables layout cosim synth clean

$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

cosim: build/cosim/ok
build/cosim/ok: rtl/powdcg_seq.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh
	touch $@

synth: build/seq/ok
build/seq/ok: rtl/powdcg_seq.sv scripts/synth_seq.sh scripts/seq_cells_spice.py
	bash scripts/synth_seq.sh
	touch $@

setup: $(VENV)/ok cosim synth

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

column: setup
	signoff sim $(CONFIG) column --corner tt
	@echo "CDS output OUTS - OUTR of each row (benches/column_rows.csv):"
	@grep '^row' build/signoff/powdcg.sim.column/spec/column/tt/post.log
	$(VPY) scripts/plot_column.py build/signoff/powdcg.sim.column/spec/column/tt build/column_tt.png

pytest: setup
	$(VPY) -m pytest -q tests

test: pytest signoff

signoff: setup
	signoff run -v $(CONFIG)

tables: $(VENV)/ok
	$(VPY) scripts/gmid_tables.py

layout: $(VENV)/ok
	$(VPY) layout/core.py build/layout

clean:
	rm -rf build
