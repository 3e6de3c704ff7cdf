* ============================================================================
* limiter: sar_limiter and lvlshift across supply orders
* ============================================================================
* IN stands for op3's output, which follows VDDA up to 3.6 V while op3 rails. The supplies are PWL
* sources altered run by run; each block has its own ammeters.

* ---- corner supplies, read by an operating point at the start --------------
VPA   pva  0    {vdd}
VPC   pvc  0    {vccd}
RPA   pva  0    1meg
RPC   pvc  0    1meg

* ---- rails and IN ----------------------------------------------------------
VA    vdda 0    PWL(0 0 10u 3.6)
VC    vccd 0    PWL(0 0 50u 0 60u 1.8)
VIN   in   0    PWL(0 0 10u 3.6)
VAPU  apu  0    PWL(0 1 1 1)

* ---- sar_limiter, sampling capacitor behind a switch -----------------------
VAL   vdda val  0
VCL   vccd vcl  0
VIL   in   il   0
X1    val  vcl  0 il out sar_limiter
SSAM  out  cs   ssam 0 swmod
VSSAM ssam 0    PWL(0 0 1 0)
.model swmod sw vt=0.5 vh=0.1 ron=1k roff=1e12
CS    cs   0    10p
COUT  out  0    0.5p

* ---- level shifters: A high, A low, A pulsed -------------------------------
VAL1  vdda va1  0
VCL1  vccd vc1  0
XL1   va1  vc1  0 vc1 y1 yb1 lvlshift
VAL2  vdda va2  0
VCL2  vccd vc2  0
XL2   va2  vc2  0 0 y2 yb2 lvlshift
BA3   a3   0    V = v(vccd)*v(apu)
XL3   vdda vccd 0 a3 y3 yb3 lvlshift
CL1   y1   0    5f
CL2   y2   0    5f
CL3   y3   0    5f

.control
op
let vdd = v(pva)
let vcc = v(pvc)
set vdd = "$&vdd"
set vcc = "$&vcc"

* ---- 1: VDDA and IN first, VCCD off, then VCCD -----------------------------
alter @VA[pwl] = [ 0 0 10u 3.6 ]
alter @VIN[pwl] = [ 0 0 10u 3.6 ]
alter @VC[pwl] = [ 0 0 50u 0 60u $vcc ]
save v(out) v(vccd) v(y1) v(y2) v(yb1) v(yb2)
tran 20n 100u
meas tran o1 max v(out)
let ov = v(out) - v(vccd)
meas tran ov1 max ov from=58u to=100u
meas tran off1 find v(out) at=45u
meas tran ya find v(y1) at=45u
meas tran yb find v(y2) at=45u
meas tran yba find v(yb1) at=45u
meas tran ybb find v(yb2) at=45u
meas tran yon1 find v(y1) at=99u
meas tran yon2 find v(y2) at=99u
echo "vccd_off: out=$&off1 y(A high)=$&ya y(A low)=$&yb yb=$&yba,$&ybb  after VCCD: y1=$&yon1 y2=$&yon2"
* keep the figures across plots
set o1 = "$&o1"
set ov1 = "$&ov1"
set off1 = "$&off1"
set ya = "$&ya"
set yb = "$&yb"
set yba = "$&yba"
set ybb = "$&ybb"
set yon1 = "$&yon1"
set yon2 = "$&yon2"

* ---- 2: VCCD first, then VDDA and IN ---------------------------------------
* vout_max_thin_v and vout_over_vccd_mv over both orders, IN driven to 3.6 V
alter @VC[pwl] = [ 0 0 10u $vcc ]
alter @VA[pwl] = [ 0 0 50u 0 60u 3.6 ]
alter @VIN[pwl] = [ 0 0 50u 0 60u 3.6 ]
tran 20n 100u
meas tran o2 max v(out)
let ov = v(out) - v(vccd)
meas tran ov2 max ov from=8u to=100u
meas tran yon3 find v(y1) at=99u
meas tran yon4 find v(y2) at=99u
let vout_max_thin_v = max($o1, o2)
let vout_over_vccd_mv = 1000*max($ov1, ov2)
echo "vout_max_thin_v = $&vout_max_thin_v"
echo "vout_over_vccd_mv = $&vout_over_vccd_mv"
echo "vout_vccd_off_v = $off1"
let ls_y_vccd_off_v = max($ya, $yb)
let ls_yb_vccd_off_v = min($yba, $ybb)
echo "ls_y_vccd_off_v = $&ls_y_vccd_off_v"
echo "ls_yb_vccd_off_v = $&ls_yb_vccd_off_v"
* both orders end with both rails on: Y of the A-high copy high, of the A-low copy low
let ord_ok = ($yon1 gt 3.24) and ($yon2 lt 0.36) and (yon3 gt 3.24) and (yon4 lt 0.36)
set ord_ok = "$&ord_ok"

* ---- 3: pass error and settling, IN 1.5 V, VCCD 1.62 V ---------------------
* settle_lsb: 10 pF from 0 V switched onto OUT through 1 kOhm, after 61 us
alter @VA[pwl] = [ 0 $vdd 1 $vdd ]
alter @VC[pwl] = [ 0 1.62 1 1.62 ]
alter @VIN[pwl] = [ 0 1.5 1 1.5 ]
alter @VSSAM[pwl] = [ 0 0 100u 0 100.01u 1 1 1 ]
save v(out) v(in) v(cs) i(VAL) i(VCL) i(VIL)
tran 20n 200u
meas tran vo find v(out) at=99u
meas tran vcs find v(cs) at=161u
let pass_err_mv = 1000*(vo - 1.5)
let settle_lsb = abs(vcs - 1.5)/(1.6/256)
echo "pass_err_mv = $&pass_err_mv"
echo "settle_lsb = $&settle_lsb"
meas tran qa integ i(VAL) from=50u to=99u
meas tran qi integ i(VIL) from=50u to=99u
meas tran qc integ i(VCL) from=50u to=99u
let idd_limiter_ua = (qa+qi)/49u*1e6
let idd_limiter_vccd_ua = qc/49u*1e6
echo "idd_limiter_ua = $&idd_limiter_ua"
echo "idd_limiter_vccd_ua = $&idd_limiter_vccd_ua"

* ---- 4: level shifters, A pulsed, both rails on ----------------------------
* ls_ok: Y and YB follow A at the corner's rails and at 3.6 V with 1.62 V, the weakest pull-down
alter @VSSAM[pwl] = [ 0 0 1 0 ]
alter @VA[pwl] = [ 0 $vdd 1 $vdd ]
alter @VC[pwl] = [ 0 $vcc 1 $vcc ]
alter @VAPU[pwl] = [ 0 0 20u 0 20.01u 1 40u 1 40.01u 0 60u 0 60.01u 1 1 1 ]
save v(y3) v(yb3) v(vdda) i(VAL1) i(VCL1) i(VAL2) i(VCL2)
tran 20n 80u
meas tran y_ah find v(y3) at=39.9u
meas tran y_al find v(y3) at=59.9u
meas tran yb_al find v(yb3) at=59.9u
meas tran yb_ah find v(yb3) at=39.9u
meas tran lsy1 find v(y3) at=79.9u
let va = $vdd
let ok1 = (y_ah gt 0.9*va) and (y_al lt 0.1*va) and (yb_ah lt 0.1*va) and (yb_al gt 0.9*va) and (lsy1 gt 0.9*va)
meas tran q1a integ i(VAL1) from=70u to=80u
meas tran q1c integ i(VCL1) from=70u to=80u
meas tran q2a integ i(VAL2) from=70u to=80u
meas tran q2c integ i(VCL2) from=70u to=80u
let i1 = (q1a+q1c)/10u*1e6
let i2 = (q2a+q2c)/10u*1e6
let idd_ls_ua = max(i1, i2)
let idd_ls9_ua = 9*idd_ls_ua
set ok1 = "$&ok1"
set idd_ls_ua = "$&idd_ls_ua"
set idd_ls9_ua = "$&idd_ls9_ua"
set y_ah = "$&y_ah"
set y_al = "$&y_al"
set yb_ah = "$&yb_ah"
set yb_al = "$&yb_al"
alter @VA[pwl] = [ 0 3.6 1 3.6 ]
alter @VC[pwl] = [ 0 1.62 1 1.62 ]
tran 20n 80u
meas tran y_ah2 find v(y3) at=39.9u
meas tran y_al2 find v(y3) at=59.9u
meas tran yb_al2 find v(yb3) at=59.9u
meas tran yb_ah2 find v(yb3) at=39.9u
let ok2 = (y_ah2 gt 3.24) and (y_al2 lt 0.36) and (yb_ah2 lt 0.36) and (yb_al2 gt 3.24)
let ls_ok = $ok1 and ok2 and $ord_ok
echo "ls levels (A high / A low): corner rails y=$y_ah/$y_al yb=$yb_ah/$yb_al; 3.6 V with 1.62 V y=$&y_ah2/$&y_al2 yb=$&yb_ah2/$&yb_al2"
echo "ls_ok = $&ls_ok"
echo "idd_ls_ua = $idd_ls_ua"
echo "idd_ls9_ua = $idd_ls9_ua"

* ---- 5: VCCD drops with VDDA on, A high ------------------------------------
alter @VA[pwl] = [ 0 $vdd 1 $vdd ]
alter @VC[pwl] = [ 0 $vcc 40u $vcc 41u 0 ]
alter @VAPU[pwl] = [ 0 1 1 1 ]
save v(y1) v(yb1) v(vccd)
tran 20n 100u
meas tran yhigh find v(y1) at=39u
meas tran ydrop max v(y1) from=60u to=100u
echo "ls_y_before_drop_v = $&yhigh"
echo "ls_y_vccd_drop_v = $&ydrop"
.endc
.end
