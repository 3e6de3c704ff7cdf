Siatherm sar_cosim: sar_ctrl under d_cosim (Icarus) with an ideal DAC and comparator
* Proves the co-simulation of the converter's control logic in ngspice: CLK at 32.768 kHz, a reset,
* START pulses 1 ms apart (1 kS/s), the first 1 us wide at an odd CLK phase, and three conversions
* of known inputs. The DAC and the comparator are ideal: the comparator compares VIN with
* VREFADC x sum(Bi 2^i)/256, decides on CMP_CLK rising and holds, as sar_comp does; its output
* is at VCCD levels. Each DOUT, read at EOC, must equal floor(256 x VIN / VREFADC).
* Needs build/rtl/sar_ctrl.vvp (`make rtl` from the project root): the run stops with a
* message and a non-zero exit when the controller never moves.
*
* Figures: code1..3 and code_expected1..3, code_err_lsb (largest |code - expected|),
* conv_clk (SAMPLE falling to EOC falling, 9), eoc_clk (EOC width, 1), start_lat_clk (START to
* SAMPLE falling, 4 to 5; SAMPLE is high from the reset), cmp_clk_count (CMP_CLK pulses in the
* first conversion, 8).

.include $ROOT/levels/sar_ctrl_cosim.spice

.param tclk={1/32768}
.param vrefadc=1.6
* three inputs, each mid-code (code + 0.5 LSB, LSB = 6.25 mV), so that no trial sits on an edge
.param vin1=0.703125 vin2=0.234375 vin3=1.371875
.csparam vccd_c={vccd}
.csparam tclk_c={tclk}
.csparam vref_c={vrefadc}
.csparam vin1_c={vin1}
.csparam vin2_c={vin2}
.csparam vin3_c={vin3}

Vccd vccd 0 {vccd}
Vref vrefadc 0 {vrefadc}
* CLK 32.768 kHz, 10 ns edges; RST_N released after 20 us
Vclk clk 0 PULSE(0 {vccd} 5u 10n 10n {0.5*tclk-10n} {tclk})
Vrst rst_n 0 PWL(0 0 20u 0 20.01u {vccd})
* START every 1 ms, 1 us wide; the first at 111.7 us, 3.5 CLK after the first CLK rise
* (an odd phase); later ones drift by 0.768 CLK each
Vstart start 0 PULSE(0 {vccd} 111.7u 10n 10n 0.99u 1m)
* VIN steps between conversions, never during one
Vin vin 0 PWL(0 {vin1} 0.9m {vin1} 0.901m {vin2} 1.9m {vin2} 1.901m {vin3})

Xctrl vccd 0 clk rst_n start cmp sample cmp_clk b7 b6 b5 b4 b3 b2 b1 b0
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc sar_ctrl_cosim

* ideal DAC: VREFADC x sum(Bi 2^i)/256, each Bi read against VCCD/2
Bdac vdac 0 V = v(vrefadc)/256 * (128*u(v(b7)-0.5*v(vccd)) + 64*u(v(b6)-0.5*v(vccd))
+ + 32*u(v(b5)-0.5*v(vccd)) + 16*u(v(b4)-0.5*v(vccd)) + 8*u(v(b3)-0.5*v(vccd))
+ + 4*u(v(b2)-0.5*v(vccd)) + 2*u(v(b1)-0.5*v(vccd)) + u(v(b0)-0.5*v(vccd)))

* ideal comparator: VIN above the DAC level, decided on CMP_CLK rising and held (sar_comp's OUT)
Acmpd [%vd(vin vdac)] [dabove] cmp_diff
.model cmp_diff adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
Acmpc [%v(cmp_clk)] [dcmpclk] cmp_clk_in
.model cmp_clk_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=1n fall_delay=1n
Acmpff dabove dcmpclk NULL NULL dcmpq NULL cmp_ff
.model cmp_ff d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0
Acmpo [dcmpq] [cmp] cmp_out
.model cmp_out dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} input_load=1e-12
+ t_rise=10n t_fall=10n

.control
save vin vdac clk start sample cmp_clk cmp eoc d7 d6 d5 d4 d3 d2 d1 d0
shell test -r $ROOT/build/rtl/sar_ctrl.vvp || echo "sar_cosim: ERROR: $ROOT/build/rtl/sar_ctrl.vvp is missing: run make rtl in the project root"
tran 100n 3m
let vh = 0.5 * vccd_c
let code = 128*(v(d7) gt vh) + 64*(v(d6) gt vh) + 32*(v(d5) gt vh) + 16*(v(d4) gt vh)
let code = code + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
* the controller must have moved: otherwise its image is missing or broken, or this is a second
* transient in one ngspice run (an Icarus image runs once a process)
if vecmax(v(sample)) lt vh
  echo "sar_cosim: ERROR: sar_ctrl never raised SAMPLE: is $ROOT/build/rtl/sar_ctrl.vvp built (make rtl)?"
  quit 1
end
* DOUT read at EOC falling: it changed with EOC rising and is settled through the EOC CLK
meas tran dout1 find code when v(eoc)=$&vh fall=1
meas tran dout2 find code when v(eoc)=$&vh fall=2
meas tran dout3 find code when v(eoc)=$&vh fall=3
let code1 = floor(dout1 + 0.5)
let code2 = floor(dout2 + 0.5)
let code3 = floor(dout3 + 0.5)
let ce1 = floor(256 * vin1_c / vref_c)
let ce2 = floor(256 * vin2_c / vref_c)
let ce3 = floor(256 * vin3_c / vref_c)
let err = abs(code1 - ce1)
let err2 = abs(code2 - ce2)
let err3 = abs(code3 - ce3)
if err2 gt err
  let err = err2
end
if err3 gt err
  let err = err3
end
* timing of the first conversion
meas tran tstart when v(start)=$&vh rise=1
meas tran tsamp when v(sample)=$&vh fall=1
meas tran teocr when v(eoc)=$&vh rise=1
meas tran teocf when v(eoc)=$&vh fall=1
let conv_clk = (teocf - tsamp) / tclk_c
let eoc_clk = (teocf - teocr) / tclk_c
let start_lat_clk = (tsamp - tstart) / tclk_c
* CMP_CLK rising edges before the first EOC
let np = length(time) - 1
let nq = np - 1
let cc = v(cmp_clk) gt vh
let cc0 = cc[0,$&nq]
let cc1 = cc[1,$&np]
let tt1 = time[1,$&np]
let edges = (cc1 gt cc0) * (tt1 lt teocr)
let cmp_clk_count = mean(edges) * length(edges)
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code_expected1 = $&ce1"
echo "code_expected2 = $&ce2"
echo "code_expected3 = $&ce3"
echo "code_err_lsb = $&err"
echo "conv_clk = $&conv_clk"
echo "eoc_clk = $&eoc_clk"
echo "start_lat_clk = $&start_lat_clk"
echo "cmp_clk_count = $&cmp_clk_count"
.endc
.end
