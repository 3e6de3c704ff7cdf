Siatherm chain: three conversions at 1 kS/s of the whole macro at the row's temperature
* Specification row chain (model agreement). The model does not exist yet, so this bench prints
* the codes and ideal_err_lsb: each code against the ideal 8-bit quantisation of the VTEMP that
* this run sampled (VTEMP at SAMPLE's fall), and leaves code_err_lsb unprinted: the row stays
* pending. RSEL 4, TRIM 32. sar_ctrl under d_cosim needs build/rtl/sar_ctrl.vvp (`make rtl`).
* Also prints alive: 1 when VREF5 and the core current sit in their windows.
.include $ROOT/levels/afe.spice
.include $ROOT/levels/siatherm.spice
.include $ROOT/levels/sar_ctrl_cosim.spice
.include $ROOT/benches/sources.spice

.param tclk={1/32768}
.csparam vccd_c={vccd}
.csparam tclk_c={tclk}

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
* CLK 32.768 kHz, RST_N released at 20 us, START 1 us wide every 1 ms from 150 us
Vclk clks 0 PULSE(0 {vccd} 5u 5n 5n {0.5*tclk-5n} {tclk})
Vrst rsts 0 PWL(0 0 20u 0 20.005u {vccd})
Vstart starts 0 PULSE(0 {vccd} 150u 5n 5n 0.99u 1m)
XCLK clks clk logic_pin
XRST rsts rst_n logic_pin
XSTART starts start logic_pin
XSIA vdda vccd 0 vrefadc clk rst_n start rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vtemp vref5 vref18 ibout siatherm
VIBO ibout 0 1.0

.control
save v(vtemp) v(vref5) i(vibo) v(xsia.xconv.sample) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
shell test -r $ROOT/build/rtl/sar_ctrl.vvp || echo "chain: ERROR: $ROOT/build/rtl/sar_ctrl.vvp is missing: run make rtl in the project root"
tran 0.5u 2.62m
let vh = 0.5 * vccd_c
if vecmax(v(xsia.xconv.sample)) lt vh
  echo "chain: ERROR: sar_ctrl never raised SAMPLE: is $ROOT/build/rtl/sar_ctrl.vvp built (make rtl)?"
  quit 1
end
let code = 128*(v(d7) gt vh) + 64*(v(d6) gt vh) + 32*(v(d5) gt vh) + 16*(v(d4) gt vh)
let code = code + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
meas tran dout1 find code when v(eoc)=$&vh fall=1
meas tran dout2 find code when v(eoc)=$&vh fall=2
meas tran dout3 find code when v(eoc)=$&vh fall=3
meas tran ts1 when v(xsia.xconv.sample)=$&vh fall=1
meas tran ts2 when v(xsia.xconv.sample)=$&vh fall=2
meas tran ts3 when v(xsia.xconv.sample)=$&vh fall=3
meas tran vs1 find v(vtemp) at=ts1
meas tran vs2 find v(vtemp) at=ts2
meas tran vs3 find v(vtemp) at=ts3
meas tran v5end find v(vref5) at=2.6m
meas tran iend find i(vibo) at=2.6m
let code1 = floor(dout1 + 0.5)
let code2 = floor(dout2 + 0.5)
let code3 = floor(dout3 + 0.5)
let q1 = floor(256*vs1/1.6)
let q2 = floor(256*vs2/1.6)
let q3 = floor(256*vs3/1.6)
let err = abs(code1 - q1)
let e2 = abs(code2 - q2)
let e3 = abs(code3 - q3)
if e2 gt err
  let err = e2
end
if e3 gt err
  let err = e3
end
let icore = 4e6*iend
let alive = (v5end gt 1.2) * (v5end lt 1.6) * (icore gt 3) * (icore lt 8)
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "vtemp_sampled1_v = $&vs1"
echo "vtemp_sampled2_v = $&vs2"
echo "vtemp_sampled3_v = $&vs3"
echo "ideal_code1 = $&q1"
echo "ideal_code2 = $&q2"
echo "ideal_code3 = $&q3"
echo "ideal_err_lsb = $&err"
echo "alive = $&alive"
.endc
.end
