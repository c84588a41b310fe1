# ----------------------------------------------------------------------------
# Makefile
# Library build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON_HOST   ?= python3
VENV          := .venv
PYTHON        := $(VENV)/bin/python
BUILD         := build
# cells drawn, extracted and given a LEF; of them, those characterised into
# Liberty, and those with an untimed Verilog model until their timing lands
CELLS         := detclkdrv_2 detffq_1
TIMED_CELLS   := detclkdrv_2 detffq_1
UNTIMED_CELLS :=
KIT           := ihp-sg13g2
# cores of this machine; the generator cases and the test files spread
# over them
JOBS          := $(shell nproc)

# A fixed hash seed keeps set and dict order, and so every solver model built
# from them, the same from run to run.
export PYTHONPATH     := $(CURDIR)
export PYTHONHASHSEED := 0

# kit and flow locations come from the environment only
KIT_GOALS := all template cells extract characterise views liberty verilog between cases case \
             check test signoff signoff-cases signoff-plain-driver block block-sta
ifneq ($(filter $(KIT_GOALS),$(or $(MAKECMDGOALS),all)),)
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds the $(KIT) kit)
endif
ifndef FLOW_HOME
$(error FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts)
endif
endif

CASES       := $(shell $(PYTHON_HOST) -c 'import tomllib; print(" ".join(tomllib.load(open("signoff/cases.toml", "rb"))["library"]["cells"]))')

# the stages of a build run in the order given, never side by side
.NOTPARALLEL:

.PHONY: all template cells extract characterise views liberty verilog between cases case check \
        test signoff signoff-cases signoff-plain-driver block block-sta pending accept clean

all: template cells extract characterise views

# virtual environment with the pinned packages of pyproject.toml, and what
# they pull in at the versions of requirements.lock
$(VENV)/ready: pyproject.toml requirements.lock
	$(PYTHON_HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -c requirements.lock \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

# ---- template --------------------------------------------------------------
template: $(VENV)/ready
	$(PYTHON) -m updownflops.template --kit $(KIT) --out $(BUILD)/template/kit_template.py

# ---- cells: placement, routing, drawing, LEF -------------------------------
cells: $(VENV)/ready
	$(PYTHON) -m updownflops.build --kit $(KIT) --build $(BUILD) $(CELLS)

# ---- extraction: the netlist that the sign-off simulates -------------------
extract:
	signoff extract signoff/updownflops.toml $(CELLS)

# ---- characterisation: one ngspice session a cell and corner, one a core ---
characterise: $(VENV)/ready
	$(PYTHON) -m updownflops.char.driver --config signoff/updownflops.toml --build $(BUILD) \
	    $(TIMED_CELLS)

# ---- views from the raw results --------------------------------------------
views: liberty verilog

liberty: $(VENV)/ready
	$(PYTHON) -m updownflops.char.liberty --config signoff/updownflops.toml --build $(BUILD) \
	    $(TIMED_CELLS)

verilog: liberty
	$(PYTHON) -m updownflops.char.verilog --config signoff/updownflops.toml --build $(BUILD) \
	    $(TIMED_CELLS) $(if $(UNTIMED_CELLS),--untimed $(UNTIMED_CELLS))

# tables against ngspice at the centre of every grid square
between: $(VENV)/ready
	$(PYTHON) -m updownflops.char.between --config signoff/updownflops.toml --build $(BUILD) \
	    $(TIMED_CELLS)

# ---- generator cases of tests/cases, drawn and checked ---------------------
# One process a case and one case a core; each writes only its own files
# under build/cases, and xargs fails if any build fails.
cases: $(VENV)/ready
	printf '%s\n' $(CASES) | xargs -P $(JOBS) -I CASE \
	    $(PYTHON) -m updownflops.build CASE --schematic tests/cases/CASE.cdl --build $(BUILD)/cases

case: $(VENV)/ready
	$(PYTHON) -m updownflops.build $(CASE) --schematic tests/cases/$(CASE).cdl --build $(BUILD)/cases \
	    $(if $(MAX_SITES),--max-sites $(MAX_SITES))

# ---- routed block: central, placed and routed by OpenROAD-flow-scripts -----
# The flow writes only under build/block/central; its log is kept beside it.
BLOCK_RUN     := $(BUILD)/block/central
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/central/base

block: $(VENV)/ready
	$(PYTHON) -m updownflops.block uses block/central/block.v signoff/updownflops.toml
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/central/config.mk VIEWS_HOME=$(CURDIR)/$(BUILD) \
	    > $(BUILD)/block/central_flow.log 2>&1 \
	    || { tail -40 $(BUILD)/block/central_flow.log; exit 1; }
	test -f $(BLOCK_RESULTS)/6_final.odb && test -f $(BLOCK_RESULTS)/6_final.gds
	@echo "block: central routed, results in $(BLOCK_RESULTS)"

# slow-corner timing of the routed block, with the kit's and the library's Liberty
block-sta: $(VENV)/ready
	PDK_ROOT=$(PDK_ROOT) RESULTS=$(CURDIR)/$(BLOCK_RESULTS) VIEWS=$(CURDIR)/$(BUILD) \
	    sta -no_init -exit block/central/sta_ss.tcl > $(BUILD)/block/sta_ss.rpt 2>&1 \
	    || { tail -40 $(BUILD)/block/sta_ss.rpt; exit 1; }
	$(PYTHON) -m updownflops.block $(BUILD)/block/sta_ss.rpt

# ---- tests and sign-off ----------------------------------------------------
# Each stage prints its own time, for the run table of the CI stages.
STAGES := all cases test between block block-sta signoff signoff-cases signoff-plain-driver

check:
	@for stage in $(STAGES); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done
	@$(MAKE) --no-print-directory pending

# the test files spread over the cores, each file whole on one worker, so
# that a module's shared builds are made once
test: $(VENV)/ready
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

signoff:
	signoff run signoff/updownflops.toml

signoff-cases:
	signoff run signoff/cases.toml --only drc,lvs,lef

# the window bench of detffq_1 on the letter's plain driver, a listed miss
signoff-plain-driver:
	signoff run signoff/plain_driver.toml --only spec

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# copy the views just built over the committed ones, after review
accept:
	cp $(BUILD)/template/kit_template.py updownflops/kit_template.py
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(foreach cell,$(TIMED_CELLS) $(UNTIMED_CELLS),$(BUILD)/verilog/$(cell).v) verilog/

clean:
	rm -rf $(BUILD)
