# ============================================================================
# flow.mk: sar_ctrl through the stock flow, its netlist and tests
# ============================================================================
# Included by the top Makefile; run from the project root. The flow's work folder is
# build/flow/work unless FLOW_WORK names another.

FLOW_WORK     ?= build/flow/work
FLOW_RESULTS  := $(FLOW_WORK)/results/sky130hd/sar_ctrl/base
FLOW_NETLIST  := $(FLOW_RESULTS)/6_final.v
FLOW_SPEF     := $(FLOW_RESULTS)/6_final.spef
FLOW_GATES    := levels/sar_ctrl_gates.spice
FLOW_TEST     := $(FLOW_WORK)/tb_sar_ctrl_gates.vvp
SC_HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG      ?= iverilog
VVP           ?= vvp

# Flops switch 100 ps after the clock in the cell models; the testbench's timing tolerance and
# settling wait cover that.
FLOW_TEST_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=\#0.1
FLOW_TEST_PARAMS  := -Ptb_sar_ctrl.TOL=0.5 -Ptb_sar_ctrl.SETTLE=0.5

.PHONY: flow flow-netlist flow-test

# ---- the flow ----
flow:
	bash flow/run.sh $(FLOW_WORK)

# ---- the routed netlist at transistor level, committed ----
flow-netlist: flow
	python3 flow/spice.py $(FLOW_NETLIST) $(FLOW_SPEF) -o $(FLOW_GATES)

# ---- the testbench on the routed netlist ----
flow-test: flow
	$(IVERILOG) -g2012 $(FLOW_TEST_DEFINES) $(FLOW_TEST_PARAMS) -s tb_sar_ctrl -o $(FLOW_TEST) \
	  $(SC_HD_VERILOG)/primitives.v $(SC_HD_VERILOG)/sky130_fd_sc_hd.v $(FLOW_NETLIST) $(RTL_TB)
	$(VVP) -n $(FLOW_TEST)
