# ============================================================================
# Makefile: the project's commands, run from the project root
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/siatherm.toml
BENCH    ?= tempco
CORNER   ?= tt
AT       ?=
export PYTHONPATH := $(CURDIR)/python

.PHONY: run test pytest nominal nominal-check bench signoff ztc plots clean

# sar_ctrl: rtl, rtl-test, synth-check
include mk/rtl.mk
include mk/layout.mk

# ---- main job ---------------------------------------------------------------

# one conversion of the typical chain at 25 C
run: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at temp=25

# ---- tests ------------------------------------------------------------------

test: pytest rtl-test nominal-check

pytest:
	$(PYTHON) -m pytest -q tests

# data/nominal-transfer.csv
nominal:
	$(PYTHON) -m siatherm.nominal data/nominal-transfer.csv

nominal-check:
	$(PYTHON) -m siatherm.nominal --check data/nominal-transfer.csv

# ---- benches and sign-off ---------------------------------------------------

# make bench BENCH=tempco CORNER=tt [AT=temp=25]
bench: $(if $(filter chain power sar_cosim,$(BENCH)),rtl)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# doc/vtemp.png and doc/vref.png from the last sign-off run
plots:
	$(PYTHON) -m siatherm.plots build/signoff/siatherm doc

# doc/ztc-table.md
ztc:
	$(PYTHON) -m siatherm.ztc_sweep > doc/ztc-table.md

clean:
	rm -rf build
