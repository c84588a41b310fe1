# ----------------------------------------------------------------------------
# Makefile
# Library build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON_HOST ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
BUILD       := build
CELLS       := detclkdrv_2
KIT         := ihp-sg13g2

export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PYTHONPATH := $(CURDIR)

CASES       := nand2 tgate_pair clocked_inverter inverter inverter_pair inverter_quad

.PHONY: all template cells cases case check test signoff pending accept clean

all: template cells

# virtual environment with the pinned packages of pyproject.toml
$(VENV)/ready: pyproject.toml
	$(PYTHON_HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

# ---- template --------------------------------------------------------------
template: $(VENV)/ready
	$(PYTHON) -m updownflops.template --kit $(KIT) --out $(BUILD)/template/kit_template.py

# ---- cells: placement, routing, drawing, LEF -------------------------------
cells: $(VENV)/ready
	$(PYTHON) -m updownflops.build --kit $(KIT) --build $(BUILD) $(CELLS)

# ---- generator cases of tests/cases, drawn and checked ---------------------
cases: $(VENV)/ready
	$(foreach case,$(CASES),$(PYTHON) -m updownflops.build $(case) \
	    --schematic tests/cases/$(case).cdl --build $(BUILD)/cases &&) true

case: $(VENV)/ready
	$(PYTHON) -m updownflops.build $(CASE) --schematic tests/cases/$(CASE).cdl --build $(BUILD)/cases

# ---- tests and sign-off ----------------------------------------------------
check: all test signoff pending

test: $(VENV)/ready
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/updownflops.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# copy the views just built over the committed ones, after review
accept:
	cp $(BUILD)/template/kit_template.py updownflops/kit_template.py
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

clean:
	rm -rf $(BUILD)
