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
# the model: model-test, model-params, model-transfer, model-linearity, model-parts
include mk/model.mk
# the product trim: product-trim, product-trim-full
include mk/trim.mk
# sar_ctrl's place and route: flow, flow-netlist, flow-test
include mk/flow.mk

# ---- main job ---------------------------------------------------------------

# three conversions of the typical chain at 25 C, against the model
run: layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at temp=25

# ---- tests ------------------------------------------------------------------

test: pytest rtl-test model-test nominal-check

pytest:
	$(PYTHON) -m pytest -q tests

# data/nominal-transfer.csv
nominal:
	$(PYTHON) -m siatherm.nominal data/nominal-transfer.csv

nominal-check:
	$(PYTHON) -m siatherm.nominal --check data/nominal-transfer.csv

# ---- benches and sign-off ---------------------------------------------------

# make bench BENCH=tempco CORNER=tt [AT=temp=25]
bench: $(if $(filter power sar_cosim,$(BENCH)),rtl) layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)

# doc/vtemp.png and doc/vref.png from the last sign-off run
plots:
	$(PYTHON) -m siatherm.plots build/signoff/siatherm doc

# doc/ztc-table.md
ztc:
	$(PYTHON) -m siatherm.ztc_sweep > doc/ztc-table.md

clean:
	rm -rf build
