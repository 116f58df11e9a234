# ----------------------------------------------------------------------
# Makefile   Build, test and copy the eladia views
# ----------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
BIN     := $(VENV)/bin
CONFIG  := signoff/eladia.toml

export PYTHONHASHSEED := 0

.PHONY: library install cells models block views test pytest signoff corners clean

# ----------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------

CORNERS := tt_025C_1v80,ss_100C_1v60
TYPICAL := tt_025C_1v80

# The routed test netlist stands for the adder until its generator lands

library: models block

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

cells: install
	$(BIN)/eladia build

models: cells
	@start=$$(date +%s); $(BIN)/eladia char --corner $(CORNERS); status=$$?; \
	awk -v s=$$start -v e=$$(date +%s) 'BEGIN { printf "== %-10s %6.1f min\n", "char", (e - s) / 60 }'; \
	exit $$status
	$(BIN)/python -m eladia.verilog --lib build/lib/eladia__$(TYPICAL).lib --out build/views

block: install
	@start=$$(date +%s); $(BIN)/eladia block; status=$$?; \
	awk -v s=$$start -v e=$$(date +%s) 'BEGIN { printf "== %-10s %6.1f min\n", "block", (e - s) / 60 }'; \
	exit $$status

# ----------------------------------------------------------------------
# Views for a commit
# ----------------------------------------------------------------------

views:
	@mkdir -p lib
	cp build/lib/*.lib lib/
	@for view in build/views/*.cdl build/views/*.mag build/views/*.lef build/views/*.v; do \
	    name=$$(basename $$view); \
	    cell=$${name%.*}; \
	    mkdir -p cells/$$cell; \
	    cp $$view cells/$$cell/$$name; \
	done

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: pytest signoff

# Each stage prints its minutes for the CI log
pytest: install
	@start=$$(date +%s); $(BIN)/python -m pytest -q; status=$$?; \
	awk -v s=$$start -v e=$$(date +%s) 'BEGIN { printf "== %-10s %6.1f min\n", "pytest", (e - s) / 60 }'; \
	exit $$status

signoff:
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	awk -v s=$$start -v e=$$(date +%s) 'BEGIN { printf "== %-10s %6.1f min\n", "signoff", (e - s) / 60 }'; \
	exit $$status

corners:
	@echo "make corners: no corner beyond tt_025C_1v80 and ss_100C_1v60 is characterised yet; signoff/pending lists it" >&2
	@exit 1

clean:
	rm -rf build
