# Siatherm: the project's commands. Run from the project root.
#
#   make run                 the main job: one conversion of the typical chain at 25 C (VTEMP and codes)
#   make test                the tests: Python extraction, sar_ctrl's testbench, the nominal transfer
#   make bench BENCH=tempco CORNER=tt [AT=temp=25]   one bench at one corner (signoff sim)
#   make signoff             the whole sign-off, `signoff run signoff/siatherm.toml`
#   make ztc                 regenerate the ZTC sweep table (doc/ztc-table.md)
#   make nominal             regenerate the nominal transfer (data/nominal-transfer.csv)
#   make plots               redraw doc/vtemp.png and doc/vref.png from the last sign-off run
#   make rtl, rtl-test, synth-check   sar_ctrl (mk/rtl.mk)

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/siatherm.toml
BENCH    ?= tempco
CORNER   ?= tt
AT       ?=
export PYTHONPATH := $(CURDIR)/python

.PHONY: run test pytest nominal nominal-check bench signoff ztc plots clean

include mk/rtl.mk
include mk/layout.mk

run: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at temp=25

test: pytest rtl-test nominal-check

pytest:
	$(PYTHON) -m pytest -q tests

nominal:
	$(PYTHON) -m siatherm.nominal data/nominal-transfer.csv

nominal-check:
	$(PYTHON) -m siatherm.nominal --check data/nominal-transfer.csv

bench: $(if $(filter chain power sar_cosim,$(BENCH)),rtl)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

plots:
	$(PYTHON) -m siatherm.plots build/signoff/siatherm doc

ztc:
	$(PYTHON) -m siatherm.ztc_sweep > doc/ztc-table.md

clean:
	rm -rf build
