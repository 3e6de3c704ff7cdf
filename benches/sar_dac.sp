sar_dac bench: sampling, phase gaps, droop, step gains, currents
* The DAC drives the comparator (sar_comp) as in the converter: TOP on INN, VCMS on INP, so the
* comparator's input capacitance and kickback are part of the array's parasitics.
* VIN comes from an ideal source through 3 kOhm (sar_limiter and op3); VCM from an ideal 0.8 V through
* 80 kOhm (vref_div's Thevenin resistance). B7..B0 are PWL bits with 10 ns edges. Decoding one PWL
* code with floor() stepped the B pins within a time step and the inverters behind them rang.
* Sampling is judged 61 us (two CLK) after SAMPLE rises, stricter than the six CLK that sar_ctrl
* gives a conversion.
* Figures:
*   settle_lsb        case 1 below, 0 V to 1.5 V: the larger of |bottom plate - source| (MSB, LSB
*                     and dummy plates) and |TOP - VCMS|, in LSB (6.25 mV)
*   settle_bot_lsb, settle_top_lsb   the two parts
*   shortfall_lsb_caseK   case K: every bottom plate starts from 0 V (code 0x00) or from the
*                     reference (code 0xFF) and samples VIN; the sum over the plates of
*                     |plate - source| weighted by the plate's share of the array, in LSB, which is
*                     the most the plates' shortfall can move the sampled code. Cases 1-8 are 0 V
*                     and 1.6 V to 1.5, 1.0, 0.8 and 0.1 V in turn.
*   sample_shortfall_lsb   the worst case; sample_shortfall_from_v and sample_shortfall_vin_v name it
*   gap_fall_ns       SAMPLE falling, from the sampling gates off (gate_n below 0.3 V and gate_p
*                     above VCCD - 0.3 V) to the bit switches starting to close (ren above 0.3 V)
*   gap_rise_ns       SAMPLE rising, from the bit switches off (ren below 0.3 V) to the sampling
*                     gates conducting (gate_n above VDDA/2 or gate_p below VCCD/2): the time the
*                     plates float, negative when the bit switches hold them until the sampling
*                     gates conduct
*   t_gate_ns         SAMPLE falling: top-plate switches off (st) to the thick sampling gates off
*                     (gate_n), both at half swing
*   t_ren_ns          gate_n at half swing to ren at half swing, SAMPLE falling
*   lsb_step_lsb      TOP step for code 0x80 -> 0x81 (VIN = 0.8 V sampled), in LSB; 1 ideally
*   msb_step_lsb      TOP step for code 0x40 -> 0xC0, in LSB; 128 ideally
*   gain              msb_step_lsb / 128: the array's attenuation by its top-plate parasitics
*   droop_lsb         |change| of TOP - VCMS over 270 us holding a conversion of VIN = 1.5 V (TOP
*                     swings 0.14 -> 0.8 V), compared at code 0xF0 (TOP at VCM); run with --at temp=125
*   droop_signed_lsb  the same, with its sign
*   iavg_ua           mean VCCD current over 1 ms holding one conversion (1 kS/s), SAMPLE high
*                     while idle as sar_ctrl holds it; the idle 600 us at the current of 45-65 us
*   iavg_vdda_ua      mean VDDA current over the same 1 ms (the sampling gates' level shifter)
*   iref_avg_ua       mean VREFADC current over the same 1 ms (reported apart, as the pin's)
*   iref_vccd_off_ua  VREFADC current plus the current taken from VCM, with VCCD = 0 and VDDA and
*                     VREFADC on, averaged over the last 10 us of 50 us
*   gate_n_vccd_off_v the thick sampling gates' highest voltage over the same 50 us

VDD vccd 0 {vccd}
VDDA vdda 0 {vdd}
VREF vref 0 1.6
VCMI vcmi 0 0.8
RCM vcmi vcm 80k
RIN vins vin 3k

* ---- sampling cases: SAMPLE, VIN and the code ----
* Case 1 starts from the operating point with SAMPLE low and code 0x00. Every later case first
* samples 0.003 V or 1.597 V for 10 us and holds it for 5 us under code 0x00 or 0xFF (TOP stays
* at VCM), with VIN moved to the case's input during the hold; then SAMPLE rises, B holds the
* code as sar_ctrl does, and the plates are judged 61 us later.
VSAM samp 0 PWL(0 0 5u 0 5.001u 1 76u 1 76.001u 0 81u 0 81.001u 1 152u 1 152.001u 0 157u 0
+ 157.001u 1 228u 1 228.001u 0 233u 0 233.001u 1 304u 1 304.001u 0 309u 0 309.001u 1 380u 1
+ 380.001u 0 385u 0 385.001u 1 456u 1 456.001u 0 461u 0 461.001u 1 532u 1 532.001u 0 537u 0
+ 537.001u 1)
VINS vins 0 PWL(0 1.5 66u 1.5 66.01u 1.597 78u 1.597 78.01u 1.5 142u 1.5 142.01u 0.003 154u 0.003
+ 154.01u 1 218u 1 218.01u 1.597 230u 1.597 230.01u 1 294u 1 294.01u 0.003 306u 0.003 306.01u 0.8
+ 370u 0.8 370.01u 1.597 382u 1.597 382.01u 0.8 446u 0.8 446.01u 0.003 458u 0.003 458.01u 0.1
+ 522u 0.1 522.01u 1.597 534u 1.597 534.01u 0.1)
* the code as eight PWL bits (0 or 1) with 10 ns edges, as sar_ctrl's, scaled to VCCD
VB7 bit7 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
VB6 bit6 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
VB5 bit5 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
VB4 bit4 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
VB3 bit3 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
VB2 bit2 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
VB1 bit1 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
VB0 bit0 0 PWL(0 0 66u 0 66.01u 1 142u 1 142.01u 0 218u 0 218.01u 1 294u 1 294.01u 0 370u 0 370.01u
+ 1 446u 1 446.01u 0 522u 0 522.01u 1)
BSAMPLE sample 0 V = v(vccd)*v(samp)
BB7 b7 0 V = v(vccd)*v(bit7)
BB6 b6 0 V = v(vccd)*v(bit6)
BB5 b5 0 V = v(vccd)*v(bit5)
BB4 b4 0 V = v(vccd)*v(bit4)
BB3 b3 0 V = v(vccd)*v(bit3)
BB2 b2 0 V = v(vccd)*v(bit2)
BB1 b1 0 V = v(vccd)*v(bit1)
BB0 b0 0 V = v(vccd)*v(bit0)

X1 vdda vccd 0 vref vin vcm sample b7 b6 b5 b4 b3 b2 b1 b0 top vcms sar_dac

* comparator as the load, on its own supply; clocked mid-trial in the conversion run
VDDC vccdc 0 {vccd}
VCCLK cclkn 0 PULSE(0 0 1 1n 1n 1n 2n)
VCCLK2 cclkm cclkn PULSE(0 0 1 1n 1n 1n 2n)
BCCLK cclk 0 V = v(vccdc)*v(cclkm)
XC vccdc 0 vcms top cclk cout sar_comp
.ic v(xc.q)=0 v(xc.qb)={vccd}

.control
let lsb = 1.6/256
* ---- 1: sampling cases, settling and shortfall ------------------------------------------------
save v(vins) v(top) v(vcms) v(vccd) v(vdda) v(x1.bot7) v(x1.bot6) v(x1.bot5) v(x1.bot4) v(x1.bot3) v(x1.bot2) v(x1.bot1) v(x1.bot0) v(x1.botd)
tran 20n 600u 0 100n
let vcc = v(vccd)[0]
let vh = vcc/2
let vhn = v(vdda)[0]/2
let vpoff = vcc - 0.3
set vh = "$&vh"
set vhn = "$&vhn"
set vpoff = "$&vpoff"

* settling, case 1
meas tran eb7 find v(x1.bot7) at=65.99u
meas tran eb0 find v(x1.bot0) at=65.99u
meas tran ebd find v(x1.botd) at=65.99u
meas tran tp find v(top) at=65.99u
meas tran tr find v(vcms) at=65.99u
let e_bot = max(max(abs(eb7-1.5), abs(eb0-1.5)), abs(ebd-1.5))/lsb
let e_top = abs(tp-tr)/lsb
let settle_lsb = max(e_bot, e_top)
echo "settle_bot_lsb = $&e_bot"
echo "settle_top_lsb = $&e_top"
echo "settle_lsb = $&settle_lsb"

* shortfall, cases 1-8: plates weighted by their units (128 ... 1, dummy 1) of 256
let worst = 0
let worst_from = 0
let worst_vin = 0
let k = 0
let start_v = 0*vector(8)
let start_v[1] = 1.6
let start_v[3] = 1.6
let start_v[5] = 1.6
let start_v[7] = 1.6
foreach tj 65.99u 141.99u 217.99u 293.99u 369.99u 445.99u 521.99u 597.99u
  meas tran vi find v(vins) at=$tj
  meas tran p7 find v(x1.bot7) at=$tj
  meas tran p6 find v(x1.bot6) at=$tj
  meas tran p5 find v(x1.bot5) at=$tj
  meas tran p4 find v(x1.bot4) at=$tj
  meas tran p3 find v(x1.bot3) at=$tj
  meas tran p2 find v(x1.bot2) at=$tj
  meas tran p1 find v(x1.bot1) at=$tj
  meas tran p0 find v(x1.bot0) at=$tj
  meas tran pd find v(x1.botd) at=$tj
  let s = 128*abs(p7-vi) + 64*abs(p6-vi) + 32*abs(p5-vi) + 16*abs(p4-vi) + 8*abs(p3-vi)
  let s = (s + 4*abs(p2-vi) + 2*abs(p1-vi) + abs(p0-vi) + abs(pd-vi))/256/lsb
  let k = k + 1
  echo "shortfall_lsb_case$&k = $&s"
  if s ge worst
    let worst = s
    let worst_from = start_v[k-1]
    let worst_vin = vi
  end
end
echo "sample_shortfall_lsb = $&worst"
echo "sample_shortfall_from_v = $&worst_from"
echo "sample_shortfall_vin_v = $&worst_vin"

* ---- 2: the phases' gaps, one SAMPLE fall and rise at a fine step ------------------------------
* steps of 2-3 ns across the gates' edges in run 1 moved the crossings by 2 ns; 0.1 ns steps agree
* with 10 ps steps within 0.02 ns
alter @VSAM[pwl] = [ 0 1 10n 1 10.001n 0 310n 0 310.001n 1 ]
alter @VINS[pwl] = [ 0 1 1 1 ]
alter @VB7[pwl] = [ 0 1 1 1 ]
alter @VB6[pwl] = [ 0 0 1 0 ]
alter @VB5[pwl] = [ 0 0 1 0 ]
alter @VB4[pwl] = [ 0 0 1 0 ]
alter @VB3[pwl] = [ 0 0 1 0 ]
alter @VB2[pwl] = [ 0 0 1 0 ]
alter @VB1[pwl] = [ 0 0 1 0 ]
alter @VB0[pwl] = [ 0 0 1 0 ]
save v(samp) v(vccd) v(vdda) v(x1.st) v(x1.gate_n) v(x1.gate_p) v(x1.ren)
tran 1p 400n 0 0.1n
meas tran tno when v(x1.gate_n)=0.3 fall=1
meas tran tpo when v(x1.gate_p)=$vpoff rise=1
meas tran trn when v(x1.ren)=0.3 rise=1
meas tran tro when v(x1.ren)=0.3 fall=1
meas tran tnc when v(x1.gate_n)=$vhn rise=1
meas tran tpc when v(x1.gate_p)=$vh fall=1
let gap_fall_ns = (trn - max(tno, tpo))*1e9
let gap_rise_ns = (min(tnc, tpc) - tro)*1e9
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_rise_ns = $&gap_rise_ns"
meas tran t_gate trig v(x1.st) val=$vh fall=1 targ v(x1.gate_n) val=$vhn fall=1
meas tran t_ren trig v(x1.gate_n) val=$vhn fall=1 targ v(x1.ren) val=$vh rise=1
let t_gate_ns = t_gate*1e9
let t_ren_ns = t_ren*1e9
echo "t_gate_ns = $&t_gate_ns"
echo "t_ren_ns = $&t_ren_ns"

* ---- 3: step gains, VIN = 0.8 V sampled ---------------------------------------------------------
alter @VSAM[pwl] = [ 0 0 5u 0 5.001u 1 66u 1 66.001u 0 ]
alter @VINS[pwl] = [ 0 0.8 1 0.8 ]
alter @VB7[pwl] = [ 0 0 35.5u 0 35.51u 1 95u 1 95.01u 0 110u 0 110.01u 1 ]
alter @VB6[pwl] = [ 0 0 95u 0 95.01u 1 ]
alter @VB5[pwl] = [ 0 0 1 0 ]
alter @VB4[pwl] = [ 0 0 1 0 ]
alter @VB3[pwl] = [ 0 0 1 0 ]
alter @VB2[pwl] = [ 0 0 1 0 ]
alter @VB1[pwl] = [ 0 0 1 0 ]
alter @VB0[pwl] = [ 0 0 80u 0 80.01u 1 95u 1 95.01u 0 ]
save v(top) v(vcms)
tran 20n 125u
meas tran v80 find v(top) at=79.9u
meas tran r80 find v(vcms) at=79.9u
meas tran v81 find v(top) at=94.9u
meas tran r81 find v(vcms) at=94.9u
meas tran v40 find v(top) at=109.9u
meas tran r40 find v(vcms) at=109.9u
meas tran vc0 find v(top) at=124.9u
meas tran rc0 find v(vcms) at=124.9u
let lsb_step = ((v81-r81)-(v80-r80))/lsb
let msb_step = ((vc0-rc0)-(v40-r40))/lsb
let gain = msb_step/128
let toperr_lsb = ((v80-r80) - 0)/lsb
echo "lsb_step_lsb = $&lsb_step"
echo "msb_step_lsb = $&msb_step"
echo "gain = $&gain"
echo "top_at_mid_lsb = $&toperr_lsb"

* ---- 4: one conversion of VIN = 1.5 V (code 0xF0), droop and mean currents over 1 ms -------------
* the comparator is clocked three times before sampling (a previous conversion's history); after
* sampling the code is first 0xF0 (TOP at VCM) until 80 us, then the trials 0x80 C0 E0 F0 F8 F4 F2
* F1 (TOP from 0.14 V towards VCM), one every 30.52 us with the comparator clocked mid-trial, then
* 0xF0 again: TOP - VCMS is compared at 79 us and 349 us, both with TOP at VCM. SAMPLE rises
* after the last trial, at 354.68 us, and stays high.
alter @VSAM[pwl] = [ 0 1 66u 1 66.001u 0 354.68u 0 354.681u 1 ]
alter @VINS[pwl] = [ 0 1.5 1 1.5 ]
alter @VB7[pwl] = [ 0 0 35.5u 0 35.51u 1 ]
alter @VB6[pwl] = [ 0 0 35.5u 0 35.51u 1 80u 1 80.01u 0 110.52u 0 110.53u 1 ]
alter @VB5[pwl] = [ 0 0 35.5u 0 35.51u 1 80u 1 80.01u 0 141.04u 0 141.05u 1 ]
alter @VB4[pwl] = [ 0 0 35.5u 0 35.51u 1 80u 1 80.01u 0 171.56u 0 171.57u 1 ]
alter @VB3[pwl] = [ 0 0 202.08u 0 202.09u 1 232.6u 1 232.61u 0 ]
alter @VB2[pwl] = [ 0 0 232.6u 0 232.61u 1 263.12u 1 263.13u 0 ]
alter @VB1[pwl] = [ 0 0 263.12u 0 263.13u 1 293.64u 1 293.65u 0 ]
alter @VB0[pwl] = [ 0 0 293.64u 0 293.65u 1 324.16u 1 324.17u 0 ]
alter @VCCLK[pulse] = [ 0 1 1u 2n 2n 0.5u 1u 3 ]
alter @VCCLK2[pulse] = [ 0 1 95.26u 2n 2n 15.26u 30.52u 8 ]
save v(top) v(vcms) i(VDD) i(VDDA) i(VREF)
tran 20n 400u
meas tran ta find v(top) at=79u
meas tran ra find v(vcms) at=79u
meas tran tb find v(top) at=349u
meas tran rb find v(vcms) at=349u
let droop_signed_lsb = ((tb-rb)-(ta-ra))/lsb
let droop_lsb = abs(droop_signed_lsb)
echo "droop_lsb = $&droop_lsb"
echo "droop_signed_lsb = $&droop_signed_lsb"
* the idle rest of the 1 ms, 400 us to 1 ms, at the mean current of the idle state before the
* conversion, 45-65 us: a 1 ms transient with a looser step moved TOP by 0.27 mV
meas tran qdd integ i(VDD) from=0 to=400u
meas tran qda integ i(VDDA) from=0 to=400u
meas tran qref integ i(VREF) from=0 to=400u
meas tran qdd_idle integ i(VDD) from=45u to=65u
meas tran qda_idle integ i(VDDA) from=45u to=65u
meas tran qref_idle integ i(VREF) from=45u to=65u
let iavg_ua = -(qdd + 30*qdd_idle)/1m*1e6
let iavg_vdda_ua = -(qda + 30*qda_idle)/1m*1e6
let iref_avg_ua = -(qref + 30*qref_idle)/1m*1e6
echo "iavg_ua = $&iavg_ua"
echo "iavg_vdda_ua = $&iavg_vdda_ua"
echo "iref_avg_ua = $&iref_avg_ua"

* ---- 5: VCCD off, VDDA, VREFADC and VCM on ------------------------------------------------------
alter VDD dc = 0
alter @VSAM[pwl] = [ 0 0 1 0 ]
alter @VINS[pwl] = [ 0 0 1 0 ]
save i(VREF) i(VCMI) v(x1.gate_n)
tran 100n 50u
meas tran qr integ i(VREF) from=40u to=50u
meas tran qc integ i(VCMI) from=40u to=50u
meas tran gnmax max v(x1.gate_n)
let iref_vccd_off_ua = -(qr+qc)/10u*1e6
echo "iref_vccd_off_ua = $&iref_vccd_off_ua"
echo "gate_n_vccd_off_v = $&gnmax"
.endc
.end
