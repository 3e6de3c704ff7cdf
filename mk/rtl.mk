# ============================================================================
# rtl.mk: sar_ctrl's images, testbench and synthesis check
# ============================================================================
# Included by the top Makefile; run from the project root. Outputs stay under build/rtl/.

RTL_DIR      := rtl
RTL_BUILD    := build/rtl
RTL_SRC      := $(RTL_DIR)/sar_ctrl.sv
RTL_TB       := $(RTL_DIR)/tb_sar_ctrl.sv
IVERILOG     ?= iverilog
VVP          ?= vvp
YOSYS        ?= yosys
PDK_ROOT     ?= /opt/pdk
RTL_LIBERTY  ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# the low-power (isolation, retention) and smallest-drive cells stay out of plain logic
RTL_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use *_0

.PHONY: rtl rtl-test rtl-bench synth-check

rtl: $(RTL_BUILD)/sar_ctrl.vvp $(RTL_BUILD)/tb_sar_ctrl.vvp

$(RTL_BUILD)/sar_ctrl.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl -o $@ $(RTL_SRC)

$(RTL_BUILD)/tb_sar_ctrl.vvp: $(RTL_SRC) $(RTL_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_sar_ctrl -o $@ $(RTL_SRC) $(RTL_TB)

rtl-test: $(RTL_BUILD)/sar_ctrl.vvp $(RTL_BUILD)/tb_sar_ctrl.vvp
	$(VVP) -n $(RTL_BUILD)/tb_sar_ctrl.vvp

# the sar_ctrl bench: failures printed as a figure, exit 0 once every case has run
rtl-bench: $(RTL_BUILD)/sar_ctrl.vvp $(RTL_BUILD)/tb_sar_ctrl.vvp
	$(VVP) -n $(RTL_BUILD)/tb_sar_ctrl.vvp +figures_only

synth-check: $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	@test -f $(RTL_LIBERTY) || { echo "synth-check: no Liberty at $(RTL_LIBERTY)" >&2; exit 1; }
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_liberty -lib $(RTL_LIBERTY); read_slang $(RTL_SRC); \
	  synth -top sar_ctrl -flatten; \
	  dfflibmap -liberty $(RTL_LIBERTY) $(RTL_DONT_USE); \
	  abc -liberty $(RTL_LIBERTY) $(RTL_DONT_USE); opt_clean; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  check -assert; tee -q -o $(RTL_BUILD)/synth_stat.txt stat -liberty $(RTL_LIBERTY); \
	  write_verilog -noattr $(RTL_BUILD)/sar_ctrl_synth.v"
	@awk '/cells$$|Number of cells/ {n=$$NF; if ($$1 ~ /^[0-9]+$$/) n=$$1} \
	  /Chip area/ {a=$$NF} END {print "sar_ctrl cells = " n; print "sar_ctrl area_um2 = " a}' $(RTL_BUILD)/synth_stat.txt
