* ============================================================================
* sar_ctrl_cosim: sar_ctrl under XSPICE d_cosim in the analog decks
* ============================================================================
* d_cosim runs the compiled Icarus image of sar_ctrl (build/rtl/sar_ctrl.vvp, made by `make rtl`).
* Inputs: adc_bridge against VCCD/2, so the threshold follows the rail. Outputs: dac_bridge from 0
* to {vccd}, the corner's core rail, referred to ground (VSSD is the substrate at 0 V).
* Every delay is set, since the bridges and d_cosim default to 1 ns: 1 ns in the logic (a
* sky130_fd_sc_hd flop's clock-to-output is 0.3-0.5 ns) and 10 ns edges, slower than a 1.8 V cell
* into the converter's switch gates and far from a 15 us half CLK.
* Port order is sar_ctrl's, vectors MSB first; the image holds sar_ctrl as its only top module.
* The image's path goes through $ROOT, which signoff substitutes in decks.

.subckt sar_ctrl_cosim VCCD VSSD CLK RST_N START CMP SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC

* logic threshold: half the rail, ideal (no load on VCCD)
Ehalf vth VSSD VCCD VSSD 0.5

* analog to logic: high above VCCD/2, low below
Ain [%vd(CLK vth) %vd(RST_N vth) %vd(START vth) %vd(CMP vth)] [dclk drst_n dstart dcmp] sar_in_bridge
.model sar_in_bridge adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n

* the controller
Actrl [dclk drst_n dstart dcmp]
+ [dsample dcmp_clk db7 db6 db5 db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 deoc]
+ sar_ctrl_vvp
.model sar_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
+ delay=1n

* logic to analog: 0 to the corner's VCCD, 10 ns edges
Aout [dsample dcmp_clk db7 db6 db5 db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 deoc]
+ [SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0 D7 D6 D5 D4 D3 D2 D1 D0 EOC] sar_out_bridge
.model sar_out_bridge dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd}
+ input_load=1e-12 t_rise=10n t_fall=10n

.ends sar_ctrl_cosim
