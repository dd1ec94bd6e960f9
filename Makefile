# yokededge: build the library (cells, views, block, reports) and run its gates.
#   make          build everything into build/ and refresh the committed views
#   make test     run every sign-off gate (what .ci/run runs)
#   make corners  the corners of the specification, section 1.3, that CI does not run
SHELL := /bin/bash
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(notdir $(wildcard cells/yo_*))
# Test files in the order of the specification, section 7: the central cells,
# then the routed block, then sequential cells with their Liberty arcs.
TESTS := tests/test_rule_table.py tests/test_drc.py tests/test_lvs.py \
         tests/test_extraction.py tests/test_simulation.py tests/test_lef.py \
         tests/test_originality.py tests/test_constraints.py tests/test_block.py \
         tests/test_liberty.py tests/test_liberty_xcheck.py tests/test_datasheet.py tests/test_unmet.py

.PHONY: all venv cells views block reports test corners clean
all: cells views block reports

$(PY):
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt

venv: $(PY)

cells: $(PY)
	for c in $(CELLS); do $(PY) -m yokededge.layout $$c || exit 1; done

views: cells
	for c in $(CELLS); do $(PY) -m yokededge.lef $$c || exit 1; done
	for c in $(CELLS); do $(PY) -m yokededge.charlib $$c --write || exit 1; done
	for c in $(CELLS); do $(PY) -m yokededge.datasheet $$c || exit 1; done

block: views
	$(PY) -m yokededge.block

# The report of the specification, section 4.1 (storage nodes of the Yu cell).
reports: cells
	$(PY) -m yokededge.simgate yo_detff_yu12_1 --report reports/yo_detff_yu12_1_storage_nodes.md

test: $(PY)
	$(PY) -m pytest -v -p no:cacheprovider $(TESTS)

# The corners of the specification, section 1.3, that CI does not run: the
# simulation gate and the storage-node report at each, and Liberty at fast, sf
# and fs into build/charlib/ (not committed; see UNMET.md). A corner whose
# simulation gate fails is written in the report, and make goes on.
corners: cells
	for c in $(CELLS); do \
	  $(PY) -m yokededge.simgate $$c fast sf fs slowcold --report reports/$${c}_corners.md \
	    || echo "$$c: the simulation gate failed at a corner (reports/$${c}_corners.md)"; \
	  $(PY) -m yokededge.charlib $$c --corner fast --corner sf --corner fs || exit 1; \
	done

clean:
	rm -rf build
