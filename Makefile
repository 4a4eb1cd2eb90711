# powdcg: the designer's verbs

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := build/venv
VPY     := $(VENV)/bin/python
BENCH   ?= cg
CORNER  ?= tt
CONFIG  := signoff/powdcg.toml
CORES   ?= $(shell nproc)
CROSSINGS := ss_cold_hi,ff_hot_lo,ff_hot_hi,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_lo_wcs
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# the kit's stock OpenROAD flow, for the sequencer's flow bench
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: setup sim column model test pytest signoff tables layout crossings mismatch cosim synth logic \
  flow plots clean

$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

cosim: build/cosim/ok
build/cosim/ok: rtl/powdcg_seq.sv rtl/powdcg_seq_cosim.v scripts/build_cosim.sh
	bash scripts/build_cosim.sh
	touch $@

synth: build/seq/ok
build/seq/ok: rtl/powdcg_seq.sv scripts/synth_seq.sh scripts/seq_cells_spice.py
	bash scripts/synth_seq.sh
	touch $@

# venv, co-simulation library, standard cells, layout
setup: $(VENV)/ok cosim synth layout

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

column: setup
	signoff sim $(CONFIG) column --corner tt
	@echo "CDS output OUTS - OUTR of each row (benches/column_rows.csv):"
	@grep '^row' build/signoff/powdcg.sim.column/spec/column/tt/post.log
	$(VPY) scripts/plot_column.py build/signoff/powdcg.sim.column/spec/column/tt build/column_tt.png

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@echo "model parameters, transfer curves and photon-transfer points:"
	@ls build/model/$(CORNER)/spec/model/$(CORNER)/model_*.csv

pytest: setup
	$(VPY) -m pytest -q tests

test: pytest signoff

signoff: setup
	signoff run -v signoff/core.toml
	signoff run -v $(CONFIG)

logic: $(VENV)/ok synth
	signoff sim $(CONFIG) seq --out build/logic

flow: $(VENV)/ok synth
	signoff sim $(CONFIG) flow --out build/flow

SPEC ?= build/signoff/powdcg/spec
plots: $(VENV)/ok
	$(VPY) scripts/plot_datasheet.py $(SPEC) doc

tables: $(VENV)/ok
	$(VPY) scripts/gmid_tables.py

layout: $(VENV)/ok
	$(VPY) layout/core.py build/layout

crossings: setup
	signoff sim benches/crossings.toml ota_pm driver dcg_cv pd_model cg settle noise \
	  --corner $(CROSSINGS) --samples 0 -j $(CORES) --out build/crossings; \
	  status=$$?; cat build/crossings/spec/table.md; exit $$status

mismatch: setup
	signoff sim benches/mismatch.toml settle column --corner ss_cold -j $(CORES) --out build/mismatch; \
	  status=$$?; cat build/mismatch/spec/table.md; exit $$status

clean:
	rm -rf build
