sar_comp bench: offset, resolution time, average current and noise estimate of the comparator
* Figures:
*   offset_mv  input (INP - INN) at which the decision flips. Eleven single decisions, each from a
*              fresh reset, halve a window of -3 to +3 mV down to 3 uV. A flip point outside the
*              window prints the window's edge, so a broken part fails the sigma row.
*   vrail_v    the internal rail VR at rest.
*   tres_ns    CLK rising (50 %) to OUT settled (90 % or 10 % of VCCD) with 1 mV overdrive, worse
*              of a rising and a falling decision, controller timing (CLK high 15.26 us).
*   iavg_ua    mean VCCD current over 1 ms holding one conversion's 8 decisions (1 kS/s): the
*              first 400 us simulated, the idle rest at the current of 5-15 us, before the
*              first decision.
*   noise_mv   input-referred rms noise, estimated: .noise of a second copy frozen in its
*              evaluation bias (CLK high, latch outputs held 0.2 V below VR) gives the input-
*              referred density S of the pair and cross-coupled NMOS; the StrongARM integrates
*              for t_int (CLK rising until the faster output falls by 0.45 V, measured in the
*              tres run), a window whose noise bandwidth is 1 / (2 t_int): noise = sqrt(S / (2 t_int)).
*              (ngspice has no device noise in transient, and trnoise cannot be seeded.)
*   noise_lsb  noise_mv in LSB (6.25 mV).
*   noise_1f_mv  the same density integrated from 1 kHz to 1 / (2 t_int): a bound that takes in
*              the flicker noise, which no reset removes.
* A mismatch sample prints offset_mv alone: the offset row reads the samples, the resolution and
* noise rows the plain run at each corner.

.param vcm=0.8
.csparam vcm={vcm}
.csparam mismatch={MC_MM_SWITCH}
.csparam vclk={vccd}
VDD vccd 0 {vccd}
* VDDA is no pin of this block; the source only carries the corner's vdd into the deck
VDDA vdda 0 {vdd}
VINN inn 0 {vcm}
VINP inp 0 PWL(0 {vcm} 1 {vcm})
VCLK clk 0 PULSE(0 {vccd} 1u 2n 2n 15.26u 30.52u)
X1 vccd 0 inp inn clk out sar_comp
* the controller's input and 200 um of wire
COUT out 0 20f

* frozen copy for the noise estimate, on its own supply so that it is not counted in iavg_ua
VDDN vccdn 0 {vccd}
VNP inpn 0 DC {vcm} AC 1
VNN innn 0 {vcm}
XN vccdn 0 inpn innn vccdn outn sar_comp
* its rail held at the first copy's rest level: the evaluation current comes from the x-node
* capacitors, not through the follower, which would sag 0.3 V under it held
EVR xn.vr 0 x1.vr 0 1
VHON xn.on xn.vr -0.2
VHOP xn.op xn.vr -0.2
HN1 nd 0 VHON 1
HN2 nout nd VHOP -1
* the SR latches start in a defined state (an operating point leaves them metastable)
.ic v(x1.q)=0 v(xn.q)=0

.control
set vdd = "$&vclk"

* ---- noise: small-signal analysis of the frozen copy first (its plots are noise1 and noise2) --
if mismatch eq 0
  noise v(nout) VNP dec 10 1e3 1e10
end

* ---- offset: bisection of single decisions, CLK rising at 1 us, OUT read 2 us later -------
save v(out) v(x1.vr)
set lo = -3e-3
set hi = 3e-3
repeat 11
  let mid = 0.5*($lo + $hi)
  let vin = vcm + mid
  set mid = "$&mid"
  set vin = "$&vin"
  alter @VINP[pwl] = [ 0 $vin 1 $vin ]
  tran 10n 3u
  let last = length(time) - 1
  if v(out)[last] gt 0.5*$vdd
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let offset_mv = 500*($lo + $hi)
echo "offset_mv = $&offset_mv"

if mismatch eq 0
  let vrail_v = v(x1.vr)[0]
  echo "vrail_v = $&vrail_v"

* ---- resolution and current: one conversion's 8 decisions at controller timing --------------
* +1 mV at the first decision (OUT rises), -1 mV from the second (OUT falls). The decisions end
* at 244 us and by 400 us the current is within 0.5 nA of its idle level. The idle rest of the
* millisecond is taken at the idle current before the first decision: at 10 ns steps it held
* 60 % of the plain run's time points, and it moves iavg_ua by 0.1 %.
  let vp = vcm + 1m
  let vm = vcm - 1m
  set vp = "$&vp"
  set vm = "$&vm"
  alter @VINP[pwl] = [ 0 $vp 30u $vp 30.001u $vm 1m $vm ]
  alter @VCLK[pulse] = [ 0 $vdd 15.25u 2n 2n 15.26u 30.52u 8 ]
  save v(out) v(clk) v(x1.on) v(x1.vr) i(VDD)
  tran 10n 400u
  meas tran vr0 find v(x1.vr) at=15u
  let vh = $vdd/2
  let v90 = 0.9*$vdd
  let v10 = 0.1*$vdd
  let vint = vr0 - 0.45
  set vh = "$&vh"
  set v90 = "$&v90"
  set v10 = "$&v10"
  set vint = "$&vint"
  meas tran tr_rise trig v(clk) val=$vh rise=1 targ v(out) val=$v90 rise=1
  meas tran tr_fall trig v(clk) val=$vh rise=2 targ v(out) val=$v10 fall=1 td=40u
  meas tran t_on trig v(clk) val=$vh rise=1 targ v(x1.on) val=$vint fall=1
  let tres_ns = 1e9*max(tr_rise, tr_fall)
  set tint = "$&t_on"
  echo "tres_ns = $&tres_ns"
  let t_int_ns = 1e9*t_on
  echo "t_int_ns = $&t_int_ns"
  meas tran qdd_run integ i(VDD) from=0 to=400u
  meas tran qdd_idle integ i(VDD) from=5u to=15u
  let qdd = qdd_run + 60*qdd_idle
  echo "qdd = $&qdd"
  let iavg_ua = -qdd/1m*1e6
  echo "iavg_ua = $&iavg_ua"

* ---- noise estimate: white input-referred density at 1 / (2 t_int) ------------------------
  let fnb = 1/(2*$tint)
  let idx = floor(10*log10(fnb/1e3))
  let sin = noise1.inoise_spectrum[idx]
  let fat = noise1.frequency[idx]
  echo "noise density $&sin V/rtHz at $&fat Hz"
  let noise_mv = 1000*sin*sqrt(fnb)
  let noise_lsb = noise_mv/6.25
  echo "noise_mv = $&noise_mv"
* bound with the flicker noise: the density integrated from 1 kHz (one conversion a ms) to 1 / (2 t_int)
  let s2f = noise1.inoise_spectrum[0,idx]^2 * noise1.frequency[0,idx] * ln(10)/10
  let noise_1f_mv = 1000*sqrt(mean(s2f)*length(s2f))
  echo "noise_1f_mv = $&noise_1f_mv"
  echo "noise_lsb = $&noise_lsb"
end
.endc
.end
