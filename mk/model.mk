# ============================================================================
# model.mk: the real-number model's test, parameters and records
# ============================================================================
# Included by the top Makefile; run from the project root. Images and runs under build/model/.

MODEL_BUILD  := build/model
IVERILOG     ?= iverilog
VVP          ?= vvp
MODEL_PARAMS := model/params-tt.txt
MODEL_SRC    := model/siatherm_model.sv model/tb_siatherm_model.sv rtl/sar_ctrl.sv

.PHONY: model-test model-params model-transfer model-linearity model-parts

# ---- test -------------------------------------------------------------------

$(MODEL_BUILD)/tb_siatherm_model.vvp: $(MODEL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_siatherm_model -o $@ $(MODEL_SRC)

model-test: $(MODEL_BUILD)/tb_siatherm_model.vvp $(MODEL_PARAMS)
	$(VVP) -n $< +params=$(MODEL_PARAMS)

# ---- parameters: the chain bench at tt, 25 C ---------------------------------

# MODEL_NETLIST=--schematic measures the schematics in place of the drawn blocks' extraction
MODEL_NETLIST ?=

model-params:
	$(PYTHON) -m siatherm.model params $(MODEL_NETLIST) $(MODEL_PARAMS)

# ---- records for doc/ ----------------------------------------------------------

model-transfer:
	$(PYTHON) -m siatherm.model transfer $(MODEL_PARAMS) doc/model-transfer.md

model-linearity:
	$(PYTHON) -m siatherm.model linearity $(MODEL_PARAMS) doc/model-linearity.md

# ten chain runs with mismatch, two at a time, then 1,000 model parts
model-parts:
	$(PYTHON) -m siatherm.model parts $(MODEL_NETLIST) $(MODEL_PARAMS) doc/model-parts.md
