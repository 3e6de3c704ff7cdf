sar_dac bench: sampling settling, top-plate droop, step gains, reference current with VCCD off
* The DAC drives the comparator (sar_comp) as in the converter: TOP on INN, VCMS on INP, so the
* comparator's input capacitance and kickback are part of the array's parasitics.
* VIN comes from an ideal source through 3 kOhm (sar_limiter and op3); VCM from an ideal 0.8 V through
* 80 kOhm (vref_div's Thevenin resistance). The code is one PWL voltage; B-sources decode its bits.
* Figures:
*   settle_lsb        after 61 us of sampling a 1.5 V step (bottom plates from 0 V): the larger of
*                     |bottom plate - source| (MSB and LSB plates) and |TOP - VCMS|, in LSB (6.25 mV)
*   settle_bot_lsb, settle_top_lsb   the two parts
*   lsb_step_lsb      TOP step for code 0x80 -> 0x81 (VIN = 0.8 V sampled), in LSB; 1 ideally
*   msb_step_lsb      TOP step for code 0x40 -> 0xC0, in LSB; 128 ideally
*   gain              msb_step_lsb / 128: the array's attenuation by its top-plate parasitics
*   droop_lsb         |change| of TOP - VCMS over 270 us holding a conversion of VIN = 1.5 V (TOP
*                     swings 0.14 -> 0.8 V), compared at code 0xF0 (TOP at VCM); run with --at temp=125
*   droop_signed_lsb  the same, with its sign
*   t_gate_ns         SAMPLE falling: top-plate switch off (st) to sampling gates off (sd)
*   t_ren_ns          sampling gates off (sd) to the reference switches enabled (ren)
*   iavg_ua           mean VCCD current over 1 ms holding one conversion (1 kS/s)
*   iref_avg_ua       mean VREFADC current over the same 1 ms (reported apart, as the pin's)
*   iref_vccd_off_ua  VREFADC current plus the current taken from VCM, with VCCD = 0 and VREFADC on,
*                     averaged over the last 10 us of 50 us

VDD vccd 0 {vccd}
* VDDA is no pin of this block; the source only carries the corner's vdd into the deck
VDDA vdda 0 {vdd}
VREF vref 0 1.6
VCMI vcmi 0 0.8
RCM vcmi vcm 80k
VINS vins 0 PWL(0 1.5 1 1.5)
RIN vins vin 3k

* controller: sample flag and code as PWL, scaled and decoded to VCCD-level pins; the code is set
* half a CLK before SAMPLE falls, as sar_ctrl sets it
VSAM samp 0 PWL(0 0 5u 0 5.001u 1 66u 1 66.001u 0)
VCODE code 0 PWL(0 0 35.5u 0 35.51u 128)
BSAMPLE sample 0 V = v(vccd)*v(samp)
B7 b7 0 V = v(vccd)*(floor(v(code)/128+1e-3) - 2*floor(v(code)/256+1e-3))
B6 b6 0 V = v(vccd)*(floor(v(code)/64+1e-3) - 2*floor(v(code)/128+1e-3))
B5 b5 0 V = v(vccd)*(floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3))
B4 b4 0 V = v(vccd)*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
B3 b3 0 V = v(vccd)*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
B2 b2 0 V = v(vccd)*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
B1 b1 0 V = v(vccd)*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
B0 b0 0 V = v(vccd)*(floor(v(code)+1e-3) - 2*floor(v(code)/2+1e-3))

X1 vccd 0 vref vin vcm sample b7 b6 b5 b4 b3 b2 b1 b0 top vcms sar_dac

* comparator as the load, on its own supply; clocked mid-trial in the conversion run
VDDC vccdc 0 {vccd}
VCCLK cclkn 0 PULSE(0 0 1 1n 1n 1n 2n)
VCCLK2 cclkm cclkn PULSE(0 0 1 1n 1n 1n 2n)
BCCLK cclk 0 V = v(vccdc)*v(cclkm)
XC vccdc 0 vcms top cclk cout sar_comp
.ic v(xc.q)=0 v(xc.qb)={vccd}

.control
let lsb = 1.6/256
* ---- 1: sampling settling, 1.5 V from 3 kOhm, bottom plates start at 0 V --------------------
save v(vin) v(vins) v(top) v(vcms) v(x1.bot7) v(x1.bot0) v(x1.botd) v(vcm) v(x1.st) v(x1.sd) v(x1.ren) v(vccd)
tran 20n 70u
let vh = v(vccd)[0]/2
set vh = "$&vh"
meas tran t_gate trig v(x1.st) val=$vh fall=1 td=60u targ v(x1.sd) val=$vh fall=1 td=60u
meas tran t_ren trig v(x1.sd) val=$vh fall=1 td=60u targ v(x1.ren) val=$vh rise=1 td=60u
let t_gate_ns = t_gate*1e9
let t_ren_ns = t_ren*1e9
echo "t_gate_ns = $&t_gate_ns"
echo "t_ren_ns = $&t_ren_ns"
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

* ---- 2: step gains, VIN = 0.8 V sampled ---------------------------------------------------------
alter @VINS[pwl] = [ 0 0.8 1 0.8 ]
alter @VCODE[pwl] = [ 0 0 35.5u 0 35.51u 128 80u 128 80.001u 129 95u 129 95.001u 64 110u 64 110.001u 192 1 192 ]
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

* ---- 3: one conversion of VIN = 1.5 V (code 0xF0), droop and mean currents over 1 ms -------------
* the comparator is clocked three times before sampling (a previous conversion's history); after
* sampling the code is first 0xF0 (TOP at VCM) until 80 us, then the trials 0x80 C0 E0 F0 F8 F4 F2
* F1 (TOP from 0.14 V towards VCM), one every 30.52 us with the comparator clocked mid-trial, then
* 0xF0 again: TOP - VCMS is compared at 79 us and 349 us, both with TOP at VCM
alter @VINS[pwl] = [ 0 1.5 1 1.5 ]
alter @VCODE[pwl] = [ 0 0 35.5u 0 35.51u 240 80u 240 80.001u 128 110.52u 128 110.521u 192 141.04u 192 141.041u 224 171.56u 224 171.561u 240 202.08u 240 202.081u 248 232.6u 248 232.601u 244 263.12u 244 263.121u 242 293.64u 242 293.641u 241 324.16u 241 324.161u 240 1 240 ]
alter @VCCLK[pulse] = [ 0 1 1u 2n 2n 0.5u 1u 3 ]
alter @VCCLK2[pulse] = [ 0 1 95.26u 2n 2n 15.26u 30.52u 8 ]
save v(top) v(vcms) i(VDD) i(VREF)
tran 20n 1m
meas tran ta find v(top) at=79u
meas tran ra find v(vcms) at=79u
meas tran tb find v(top) at=349u
meas tran rb find v(vcms) at=349u
let droop_signed_lsb = ((tb-rb)-(ta-ra))/lsb
let droop_lsb = abs(droop_signed_lsb)
echo "droop_lsb = $&droop_lsb"
echo "droop_signed_lsb = $&droop_signed_lsb"
meas tran qdd integ i(VDD) from=0 to=1m
meas tran qref integ i(VREF) from=0 to=1m
let iavg_ua = -qdd/1m*1e6
let iref_avg_ua = -qref/1m*1e6
echo "iavg_ua = $&iavg_ua"
echo "iref_avg_ua = $&iref_avg_ua"

* ---- 4: VCCD off, VREFADC and VCM on ------------------------------------------------------------
alter VDD dc = 0
alter @VSAM[pwl] = [ 0 0 1 0 ]
alter @VINS[pwl] = [ 0 0 1 0 ]
save i(VREF) i(VCMI)
tran 100n 50u
meas tran qr integ i(VREF) from=40u to=50u
meas tran qc integ i(VCMI) from=40u to=50u
let iref_vccd_off_ua = -(qr+qc)/10u*1e6
echo "iref_vccd_off_ua = $&iref_vccd_off_ua"
.endc
.end
