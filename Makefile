# powdcg: the designer's verbs.
#   make sim BENCH=cg CORNER=tt   one bench at one corner (signoff sim), while designing
#   make column                   the main job: the whole column reading packets in both modes at tt
#   make model CORNER=tt          the column's real-number model: block runs, fit, model reads
#   make test                     pytest, then the whole sign-off (signoff run, core and column)
#   make signoff                  the whole sign-off alone
#   make layout                   the drawn core, build/layout/core.gds and its picture core.png
#   make logic                    the sequencer's bench around the column's model and its reset test
#   make flow                     the sequencer through the kit's OpenROAD flow (route, slack)
#   make crossings                each block's short benches at the crossings, outside CI
#   make mismatch                 settle and column at ss_cold over 10 samples, outside CI
#   make tables                   the gm/ID tables from benches/gmid.sp
#   make plots SPEC=...           the datasheet's plots from a sign-off run's spec folder into doc/
# Every target sets up what it needs first under build/: a Python venv, the sequencer's
# co-simulation library and standard-cell netlist, and the core's layout.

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
