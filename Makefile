# yokededge: build the library (cells, views, block, reports) and run its gates.
#   make          build everything into build/ and refresh the committed views
#                 (cells/<cell>/: LEF, Liberty typ and slow, Verilog specify,
#                 datasheet; cells/yo_dh_site.lef; reports/, among them the
#                 bench's figures and the ranking); .ci/run runs it
#   make bench    the bench of the specification, section 5, on every cell and
#                 the kit's sg13g2_dfrbpq_1 at typ and slow (reports/bench/,
#                 reports/<cell>_bench.md, reports/ranking.md)
#   make test     run every sign-off gate; .ci/run runs it after make. Gates
#                 compare the committed views read from git (HEAD) with what make
#                 built under build/ (build/lef/, build/charlib/), and regenerate
#                 a view themselves when make has not built it from these sources;
#                 the block gate checks the block make routed (build/block/, its
#                 record built.json) likewise, or runs the flow itself
#   make corners  the corners of the specification, section 1.3, that CI does not run
SHELL := /bin/bash
# Steps run side by side where their inputs allow: after the layouts, the
# views (LEF, Liberty), the bench and the storage-node report together; the
# block after the views. Their progress lines interleave, each naming its
# cell and stage.
MAKEFLAGS += --jobs=$(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE
VENV := .venv
PY := $(VENV)/bin/python
# Each build step runs under the CI cost recorder (yokededge/cicost.py): it
# passes the step's output and exit code through and writes the step's
# CPU-seconds, with its stage and cell, under build/cost/make/.
COST := $(PY) -m yokededge.cicost run
# Cell folders only (cells/yo_*/), never the site LEF cells/yo_dh_site.lef.
CELLS := $(patsubst cells/%/,%,$(wildcard cells/yo_*/))
# make test runs the gates in the stages of the specification, section 7
# (yokededge/stages.py: the central cells, the routed block, sequential cells
# with their Liberty arcs, the rest), each stage's test files side by side
# (pytest-xdist, --dist loadfile: each file whole in one of TEST_WORKERS
# worker processes, by default the machine's cores, nproc), and stops at the
# first stage that fails, printing each later one as not run.
TEST_WORKERS ?= $(shell nproc)

.PHONY: all shared venv cells views bench datasheets block reports test corners clean ci-cost
all: cells views bench datasheets block reports

# Every file the build and the gates read from ../shared (the specification,
# the references), checked before anything else runs (yokededge/sharedcheck.py).
shared:
	@$(PYTHON_EXE) -m yokededge.sharedcheck

$(PY): | shared
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt

venv: $(PY)

# Each step prints the cell and the stage before it starts; charlib prints its
# progress (cell, corner, stage, pieces done of the total, ngspice runs so far).
cells: shared $(PY)
	@test -n "$(CELLS)" || { echo "no cell folders cells/yo_*/"; exit 1; }
	for c in $(CELLS); do echo "== $$c: layout"; $(COST) --stage layout --cell $$c -- $(PY) -m yokededge.layout $$c || exit 1; done

views: cells
	for c in $(CELLS); do echo "== $$c: lef"; $(COST) --stage views --cell $$c -- $(PY) -m yokededge.lef $$c || exit 1; done
	for c in $(CELLS); do echo "== $$c: charlib (typ, slow)"; $(COST) --stage characterisation --cell $$c -- $(PY) -m yokededge.charlib $$c --write || exit 1; done

# The bench (the specification, section 5): one ngspice session per cell and
# corner, side by side; each prints when it is done (sessions done of the total).
# Its CPU is recorded in equal shares, one per cell it runs (every cell at the
# same corners): the cells' shares count per cell, the kit flip-flop's is fixed.
bench: cells
	@echo "== bench: $(CELLS) sg13g2_dfrbpq_1 at typ and slow"
	$(COST) --stage bench --cell all $(addprefix --share ,$(CELLS)) --share sg13g2_dfrbpq_1 -- $(PY) -m yokededge.bench

datasheets: views bench
	for c in $(CELLS); do echo "== $$c: datasheet"; $(COST) --stage views --cell $$c -- $(PY) -m yokededge.datasheet $$c || exit 1; done

block: views
	@echo "== block"
	$(COST) --stage block --cell block -- $(PY) -m yokededge.block

# The report of the specification, section 4.1 (storage nodes of the Yu cell).
reports: cells
	@echo "== yo_detff_yu12_1: storage-node report"
	$(COST) --stage "simulation gate" --cell yo_detff_yu12_1 --once -- $(PY) -m yokededge.simgate yo_detff_yu12_1 --report reports/yo_detff_yu12_1_storage_nodes.md

test: shared $(PY)
	$(PY) -m yokededge.stages --workers $(TEST_WORKERS)

# The CI cost benchmark (the specification, section 7.8), after a CI run in
# this tree (.ci/run, which writes the records of make and make test under
# build/cost/): characterises yo_detff_yu12_1 at typ and slow once more,
# counting the CPU-seconds of its ngspice processes (build/cost/charbench.json),
# and writes reports/ci_cost.md from both.
ci-cost: $(PY)
	@echo "== yo_detff_yu12_1: characterisation benchmark (typ, slow)"
	$(PY) -m yokededge.charlib yo_detff_yu12_1 --out build/cost/charbench \
	  --cost-json build/cost/charbench.json
	$(PY) -m yokededge.cicost report

# The corners of the specification, section 1.3, that CI does not run: the
# simulation gate and the storage-node report at each, Liberty at fast, sf
# and fs into build/charlib/ (not committed; see UNMET.md), and the bench at
# all four (reports/bench/, the reports and the ranking gain those corners). A corner whose
# simulation gate fails is written in the report, and make goes on.
corners: cells
	for c in $(CELLS); do \
	  echo "== $$c: corners fast, sf, fs, slowcold"; \
	  $(PY) -m yokededge.simgate $$c fast sf fs slowcold --report reports/$${c}_corners.md \
	    || echo "$$c: the simulation gate failed at a corner (reports/$${c}_corners.md)"; \
	  $(PY) -m yokededge.charlib $$c --corner fast --corner sf --corner fs || exit 1; \
	done
	@echo "== bench: $(CELLS) sg13g2_dfrbpq_1 at fast, sf, fs and slowcold"
	$(PY) -m yokededge.bench --corner fast --corner sf --corner fs --corner slowcold

clean:
	rm -rf build
