sar_comp bench: offset, resolution time, average current and noise estimate of the comparator
* Figures:
*   offset_mv  input (INP - INN) at which the decision flips. One run, one mismatch sample: INP
*              ramps from VCM - 6 mV to VCM + 6 mV over 300 decisions (0.04 mV a decision) while
*              CLK runs at 500 kHz; the time OUT spends low after the ramp starts gives the flip.
*              The integral is immune to the ns-wide glitches of a resolving latch.
*   tres_ns    CLK rising (50 %) to OUT settled (90 % or 10 % of VCCD) with 1 mV overdrive,
*              worse of a rising and a falling decision, controller timing (CLK high 15.26 us).
*   iavg_ua    mean VCCD current over 1 ms holding one conversion's 8 decisions (1 kS/s).
*   noise_mv   input-referred rms noise, estimated: .noise of a second copy frozen in its
*              evaluation bias (CLK high, latch outputs held at VCCD - 0.2 V) gives the input-
*              referred density S of the pair and cross-coupled NMOS; the StrongARM integrates
*              for t_int (CLK rising until the faster output falls by 0.45 V, measured in the
*              tres run), a window whose noise bandwidth is 1 / (2 t_int): noise = sqrt(S / (2 t_int)).
*              (ngspice has no device noise in transient, and trnoise cannot be seeded.)
*   noise_lsb  noise_mv in LSB (6.25 mV).
*   noise_1f_mv  the same density integrated from 1 kHz to 1 / (2 t_int): a bound that takes in
*              the flicker noise, which no reset removes.

.param vcm=0.8
VDD vccd 0 {vccd}
* VDDA is no pin of this block; the source only carries the corner's vdd into the deck
VDDA vdda 0 {vdd}
VINN inn 0 {vcm}
VINP inp 0 PWL(0 0.780 4u 0.780 4.001u 0.794 604u 0.806)
VCLK clk 0 PULSE(0 {vccd} 1u 1n 1n 0.999u 2u)
X1 vccd 0 inp inn clk out sar_comp

* frozen copy for the noise estimate, on its own supply so that it is not counted in iavg_ua
VDDN vccdn 0 {vccd}
VNP inpn 0 DC {vcm} AC 1
VNN innn 0 {vcm}
XN vccdn 0 inpn innn vccdn outn sar_comp
VHON xn.on 0 {vccd-0.2}
VHOP xn.op 0 {vccd-0.2}
HN1 nd 0 VHON 1
HN2 nout nd VHOP -1
* the SR latches start in a defined state (an operating point leaves them metastable)
.ic v(x1.q)=0 v(x1.qb)={vccd} v(xn.q)=0 v(xn.qb)={vccd}

.control
* ---- noise: small-signal analysis of the frozen copy first (its plots are noise1 and noise2) --
noise v(nout) VNP dec 20 1e3 1e10

* ---- offset: slow ramp while clocking -------------------------------------------------------
save v(out) v(vccd)
tran 10n 604u
let vdd = v(vccd)[0]
set vdd = "$&vdd"
let lowfrac = 1 - v(out)/vdd
meas tran tlow integ lowfrac from=4u to=604u
let offset_mv = (0.794 + 0.012*tlow/600u - 0.8)*1000 - 0.02
echo "offset_mv = $&offset_mv"

* ---- resolution time at 1 mV: -1 mV, +1 mV, -1 mV decisions, controller timing ------------
alter @VINP[pwl] = [ 0 0.799 20u 0.799 20.001u 0.801 50u 0.801 50.001u 0.799 100u 0.799 ]
alter @VCLK[pulse] = [ 0 $vdd 15.25u 2n 2n 15.26u 30.52u ]
save v(out) v(clk) v(x1.on) v(x1.op)
tran 1n 80u
let vh = $vdd/2
let v90 = 0.9*$vdd
let v10 = 0.1*$vdd
let vint = $vdd - 0.45
set vh = "$&vh"
set v90 = "$&v90"
set v10 = "$&v10"
set vint = "$&vint"
meas tran tr_rise trig v(clk) val=$vh rise=2 targ v(out) val=$v90 rise=1 td=45u
meas tran tr_fall trig v(clk) val=$vh rise=3 targ v(out) val=$v10 fall=1 td=75u
meas tran t_on trig v(clk) val=$vh rise=2 targ v(x1.on) val=$vint fall=1 td=45u
meas tran t_op trig v(clk) val=$vh rise=2 targ v(x1.op) val=$vint fall=1 td=45u
let tres_ns = 1e9*max(tr_rise, tr_fall)
let t_int = min(t_on, t_op)
set tint = "$&t_int"
echo "tres_ns = $&tres_ns"
let t_int_ns = 1e9*t_int
echo "t_int_ns = $&t_int_ns"

* ---- average current: one conversion's 8 decisions in 1 ms --------------------------------
alter @VINP[pwl] = [ 0 0.799 100u 0.801 200u 0.799 1m 0.799 ]
alter @VCLK[pulse] = [ 0 $vdd 15.25u 2n 2n 15.26u 30.52u 8 ]
save i(VDD)
tran 10n 1m
meas tran qdd integ i(VDD) from=0 to=1m
let iavg_ua = -qdd/1m*1e6
echo "iavg_ua = $&iavg_ua"

* ---- noise estimate: white input-referred density at 1 / (2 t_int) ------------------------
let fnb = 1/(2*$tint)
let idx = floor(20*log10(fnb/1e3))
let sin = noise1.inoise_spectrum[idx]
let fat = noise1.frequency[idx]
echo "noise density $&sin V/rtHz at $&fat Hz"
let noise_mv = 1000*sin*sqrt(fnb)
let noise_lsb = noise_mv/6.25
echo "noise_mv = $&noise_mv"
* bound with the flicker noise: the density integrated from 1 kHz (one conversion a ms) to 1 / (2 t_int)
let s2f = noise1.inoise_spectrum[0,idx]^2 * noise1.frequency[0,idx] * ln(10)/20
let noise_1f_mv = 1000*sqrt(mean(s2f)*length(s2f))
echo "noise_1f_mv = $&noise_1f_mv"
echo "noise_lsb = $&noise_lsb"
.endc
.end
