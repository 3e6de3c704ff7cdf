# ============================================================================
# constraint.sdc: sar_ctrl clocks, ports and crossings for the flow
# ============================================================================

# ---- clocks ----
set clk_period   30517.578
set start_period 1000000.0

create_clock -name CLK -period $clk_period [get_ports CLK]

# START clocks the capture flop alone; it is asynchronous to CLK.
create_clock -name START -period $start_period [get_ports START]

# CMP_CLK = trial AND NOT CLK. Made combinational from CLK, so that its latency comes through the
# gate's clock input and not through the trial register behind the enable.
create_generated_clock -name CMP_CLK -source [get_ports CLK] -combinational -invert \
  [get_ports CMP_CLK]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports ----
# sar_comp decides within a quarter CLK of CMP_CLK rising.
set_input_delay -clock CMP_CLK -max [expr 0.25 * $clk_period] [get_ports CMP]
set_input_delay -clock CMP_CLK -min 0.0                       [get_ports CMP]

set_input_delay -clock CLK -max [expr 0.2 * $clk_period] [get_ports RST_N]
set_input_delay -clock CLK -min 0.0                      [get_ports RST_N]

set data_outputs [get_ports {SAMPLE B[*] DOUT[*] EOC}]
set_output_delay -clock CLK -max [expr 0.2 * $clk_period] $data_outputs
set_output_delay -clock CLK -min 0.0                      $data_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.03 [all_outputs]

# ---- crossings ----
# The START capture flop feeds the two-flop synchroniser, and busy clears that flop: each
# crossing keeps a bound on its wire and gate delay but no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks START] -to [get_clocks CLK] 5.0
set_max_delay -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks START] 5.0
set_false_path -hold -from [get_clocks START] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks START]

# RST_N and START are both outside signals with no phase between them: the clear that RST_N
# gives the capture flop has no recovery check against START.
set_false_path -from [get_ports RST_N] -to [get_clocks START]
