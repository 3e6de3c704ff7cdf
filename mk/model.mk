# ============================================================================
# model.mk: the real-number model's test, parameters and records
# ============================================================================
# Included by the top Makefile; run from the project root. Images and runs under build/model/.

MODEL_BUILD   := build/model
IVERILOG      ?= iverilog
VVP           ?= vvp
MODEL_CORNERS ?= tt ss_cold ff_hot
MODEL_PARAMS  := model/params-tt.txt
MODEL_FILES   := $(foreach c,$(MODEL_CORNERS),model/params-$(c).txt)
MODEL_SRC     := model/siatherm_model.sv model/tb_siatherm_model.sv rtl/sar_ctrl.sv

.PHONY: model-test model-params model-transfer model-linearity model-parts

# ---- test: the self-checking testbench on each corner's parameters ----------

$(MODEL_BUILD)/tb_siatherm_model.vvp: $(MODEL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_siatherm_model -o $@ $(MODEL_SRC)

model-test: $(MODEL_BUILD)/tb_siatherm_model.vvp $(MODEL_FILES)
	@for p in $(MODEL_FILES); do \
	  echo "tb_siatherm_model on $$p"; \
	  $(VVP) -n $< +params=$$p || exit 1; \
	done

# ---- parameters: the model's benches at each corner through signoff ------------

# MODEL_NETLIST=--schematic simulates the schematics in place of the drawn blocks' extraction;
# MODEL_CORNERS=tt regenerates one corner's file
MODEL_NETLIST ?=

model-params: layout
	$(PYTHON) -m siatherm.model params $(MODEL_NETLIST) $(MODEL_CORNERS)

# ---- records for doc/ ----------------------------------------------------------

model-transfer:
	$(PYTHON) -m siatherm.model transfer $(MODEL_PARAMS) doc/model-transfer.md

model-linearity:
	$(PYTHON) -m siatherm.model linearity $(MODEL_PARAMS) doc/model-linearity.md

# the model's benches at tt over ten mismatch samples, two runs at a time, then 1,000 model parts
model-parts: layout
	$(PYTHON) -m siatherm.model parts $(MODEL_NETLIST) $(MODEL_PARAMS) doc/model-parts.md
