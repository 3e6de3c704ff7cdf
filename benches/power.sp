Siatherm power: supply current of both rails while converting at 1 kS/s (typical corner)
* Specification row current: the mean of I(VDDA) + I(VCCD) over one whole conversion period
* (1 ms, from START to START) from a transient, never an operating point. VREFADC's
* current is printed apart (iref_ua). RSEL 4, TRIM 32. alive: 1 when VREF5 and the core current sit
* in their windows. CLK, RST_N, START, RSEL and TRIM come through logic pins, VREFADC through its
* reference pin (benches/sources.spice).
* sar_ctrl is its routed netlist at transistor level (levels/sar_ctrl_gates.spice, the kit's
* sky130_fd_sc_hd cells with the extracted wire capacitance), in the co-simulation's place, so
* its current from VCCD is in the figure.
.include $ROOT/levels/afe.spice
.include $ROOT/levels/siatherm.spice
.include $ROOT/levels/sar_ctrl_gates.spice
.include $ROOT/benches/sources.spice

* ---- the routed gates in the co-simulation's place ----
.subckt sar_ctrl_cosim VCCD VSSD CLK RST_N START CMP SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC
XGATES VCCD VSSD CLK RST_N START CMP SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC sar_ctrl_gates
.ends sar_ctrl_cosim

* The gates' latches flip at clock edges under the default relative tolerance (1e-3): the
* solver lands on the other stable state. 1e-4 keeps them. KLU halves the run's time.
.options reltol=1e-4 klu

.param tclk={1/32768}
.csparam vccd_c={vccd}

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
* ---- reference and pins through real source impedances, 5 ns edges ----
VREFS vrefs 0 1.6
XREF vrefs vrefadc reference_pin
VRS0 rsel0s 0 0
VRS1 rsel1s 0 0
VRS2 rsel2s 0 {vccd}
VT0 trim0s 0 0
VT1 trim1s 0 0
VT2 trim2s 0 0
VT3 trim3s 0 0
VT4 trim4s 0 0
VT5 trim5s 0 {vccd}
XRS0 rsel0s rsel0 logic_pin
XRS1 rsel1s rsel1 logic_pin
XRS2 rsel2s rsel2 logic_pin
XT0 trim0s trim0 logic_pin
XT1 trim1s trim1 logic_pin
XT2 trim2s trim2 logic_pin
XT3 trim3s trim3 logic_pin
XT4 trim4s trim4 logic_pin
XT5 trim5s trim5 logic_pin
* CLK 32.768 kHz, RST_N released at 20 us, START 1 us wide every 1 ms from 30 us
Vclk clks 0 PULSE(0 {vccd} 5u 5n 5n {0.5*tclk-5n} {tclk})
Vrst rsts 0 PWL(0 0 20u 0 20.005u {vccd})
Vstart starts 0 PULSE(0 {vccd} 30u 5n 5n 0.99u 1m)
XCLK clks clk logic_pin
XRST rsts rst_n logic_pin
XSTART starts start logic_pin
XSIA vdda vccd 0 vrefadc clk rst_n start rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vtemp vref5 vref18 ibout siatherm
* IBOUT is an output for the process monitor: here it feeds a 1 V probe and its 0.95 uA counts
VIBO ibout 0 1.0

.control
save i(vdda) i(vccd) i(vrefs) i(vibo) v(vref5) v(xsia.xconv.sample) v(eoc)
* Steps up to 2 us: a 0.5 us limit set a sixth of the time points, and the figures are the same
tran 0.5u 1.035m 0 2u
let vh = 0.5 * vccd_c
* the gates convert: SAMPLE falls and EOC rises
meas tran sample_low min v(xsia.xconv.sample) from=30u to=1.03m
meas tran eoc_high max v(eoc) from=30u to=1.03m
if (sample_low gt vh) or (eoc_high lt vh)
  echo "power: ERROR: sar_ctrl's gates did not convert (SAMPLE never fell or EOC never rose)"
  quit 1
end
* one whole period, from the first START (30 us) to the second (1.03 ms)
meas tran ia avg i(vdda) from=30u to=1.03m
meas tran ic avg i(vccd) from=30u to=1.03m
meas tran ir avg i(vrefs) from=30u to=1.03m
meas tran v5end find v(vref5) at=1.03m
meas tran iend find i(vibo) at=1.03m
let idd = -(ia + ic)*1e6
let ida = -ia*1e6
let idc = -ic*1e6
let iref = -ir*1e6
let icore = 4e6*iend
let alive = (v5end gt 1.2) * (v5end lt 1.6) * (icore gt 3) * (icore lt 8)
echo "idd_ua = $&idd"
echo "idda_ua = $&ida"
echo "iccd_ua = $&idc"
echo "iref_ua = $&iref"
echo "i_core_ua = $&icore"
echo "alive = $&alive"
.endc
.end
