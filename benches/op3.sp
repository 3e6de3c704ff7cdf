* ============================================================================
* op3: gain stage bench with vref_div and the array
* ============================================================================
* VX comes from vref_div, VSB from an ideal source, I_TRIM is its mid code, 0.5 uA. While
* sampling, the array is 10 pF behind 3 kOhm and the DAC's top plate draws 10 pF x 0.8 V from VCM.

* ---- op3 with vref_div -----------------------------------------------------
V1   vdda    0    {vdd}
Iib  vdda    ib   1u
Vref vrefadc 0    1.6
Xd   vrefadc 0    vxd vcm vhd vref_div
Ivcm 0       vcm  dc 0
Vac  vx      vxd  dc 0 ac 1
Vsb vsb 0 dc 0.7 pwl(0.00u 0.7 100.00u 0.7 101.00u 0.5288 300.00u 0.5288
+ 301.00u 0.8788 500.00u 0.8788 501.00u 0.5288 700.00u 0.5288
+ 701.00u 0.8788)
Itr  inv     0    dc 0.5u
Cinv inv     0    1p
X1   vdda    0    vx vsb inv vtemp ib op3
Cl   vtemp   0    1p

* ---- array for the AC runs, altered away after -----------------------------
Rac  vtemp   cac  3k
Cac  cac     0    10p

* ---- array while sampling: S1 connects, S2 precharges ----------------------
.model swa sw vt=0.5 vh=0.01 ron=3k roff=1e13
.model swt sw vt=0.5 vh=0.01 ron=2k roff=1e13
.model swp sw vt=0.5 vh=0.01 ron=100 roff=1e13
Vsam sam 0 pwl(0.00u 0 200.00u 0 200.01u 1 261.00u 1
+ 261.01u 0 400.00u 0 400.01u 1 461.00u 1
+ 461.01u 0 600.00u 0 600.01u 1 661.00u 1
+ 661.01u 0 800.00u 0 800.01u 1 861.00u 1
+ 861.01u 0)
Vnsam nsam 0 pwl(0.00u 1 199.98u 1 199.99u 0 261.02u 0
+ 261.03u 1 399.98u 1 399.99u 0 461.02u 0
+ 461.03u 1 599.98u 1 599.99u 0 661.02u 0
+ 661.03u 1 799.98u 1 799.99u 0 861.02u 0
+ 861.03u 1)
Vpre pre 0 pwl(0.00u 0.7 100.00u 0.7 101.00u 0.5 300.00u 0.5
+ 301.00u 1.1 500.00u 1.1 501.00u 0 700.00u 0
+ 701.00u 1.6)
S1   vtemp   cs   sam  0 swa
S2   cs      pre  nsam 0 swp
Cs   cs      0    10p

* ---- DAC top plate on VCM, bottom plate steps 0.8 V ------------------------
S3   vcm     ct   sam  0 swt
S4   ct      vcm0 nsam 0 swp
Vcm0 vcm0    0    0.8
Cct  ct      cb   10p
Vcb cb 0 pwl(0.00u 0 200.00u 0 200.01u 0.8 261.00u 0.8
+ 261.01u 0 400.00u 0 400.01u 0.8 461.00u 0.8
+ 461.01u 0 600.00u 0 600.01u 0.8 661.00u 0.8
+ 661.01u 0 800.00u 0 800.01u 0.8 861.00u 0.8
+ 861.01u 0)

.control
save v(vtemp) v(vx) v(vxd) v(vcm) v(inv) v(cs) v(vsb) i(V1) i(Vref)
let ugf10 = -999
let ph10 = -999
let ugf1 = -999
let ph1 = -999
let g10 = -999
let g1 = -999

* vref_div's taps, current and VCM output resistance
op
let vx_v = v(vxd)
let vcm_v = v(vcm)
let iref_ua = -i(Vref) * 1e6
set vcm0 = $&v(vcm)
echo "vx_v = $&vx_v"
set vxs = $&vx_v
echo "vcm_v = $&vcm_v"
echo "iref_ua = $&iref_ua"
alter Ivcm dc=1u
op
let rvcm_kohm = (v(vcm) - $vcm0) / 1e-6 / 1e3
echo "rvcm_kohm = $&rvcm_kohm"
alter Ivcm dc=0

* loop gain with the 10 pF array, then without: AC drive in series with VX
ac dec 40 1 100meg
let T = v(inv)/(v(vx) - v(inv))
let tdb = db(T)
let tph = 180/pi*cph(T)
meas ac ugf10 when tdb=0
meas ac ph10 find tph at=ugf10
meas ac f10 when tph=-180
meas ac g10 find tdb at=f10
let pm10_deg = 180 + ph10
let ugf10_khz = ugf10/1e3
let gm10_db = -g10
echo "pm10_deg = $&pm10_deg"
echo "ugf10_khz = $&ugf10_khz"
echo "gm10_db = $&gm10_db"
set pm10 = $&pm10_deg
alter Cac c=1e-18
ac dec 40 1 100meg
let T = v(inv)/(v(vx) - v(inv))
let tdb = db(T)
let tph = 180/pi*cph(T)
meas ac ugf1 when tdb=0
meas ac ph1 find tph at=ugf1
meas ac f1 when tph=-180
meas ac g1 find tdb at=f1
let pm1_deg = 180 + ph1
let ugf1_khz = ugf1/1e3
let gm1_db = -g1
let pm_deg = $pm10
if pm1_deg < pm_deg
  let pm_deg = pm1_deg
end
echo "pm1_deg = $&pm1_deg"
echo "ugf1_khz = $&ugf1_khz"
echo "gm1_db = $&gm1_db"
echo "pm_deg = $&pm_deg"

* swing and gain against -4: VSB set from VX for 0.1 and 1.5 V, I_TRIM = 0
* VSB follows the measured VX: fixed VSB values left VTEMP clipped at 0 V.
alter Itr dc=0
let vsb_lo = (5*$vxs - 0.1)/4
let vsb_hi = (5*$vxs - 1.5)/4
set vsblo = $&vsb_lo
set vsbhi = $&vsb_hi
alter Vsb dc=$vsblo
op
let vtemp_lo_v = v(vtemp)
echo "vtemp_lo_v = $&vtemp_lo_v"
set vlo = $&vtemp_lo_v
alter Vsb dc=$vsbhi
op
let vtemp_hi_v = v(vtemp)
echo "vtemp_hi_v = $&vtemp_hi_v"
set vhi = $&vtemp_hi_v
let gain_err_pct = (($vhi - $vlo)/($vsbhi - $vsblo)/(-4) - 1) * 100
let gain_error_pct = abs(gain_err_pct)
echo "gain_err_pct = $&gain_err_pct"
echo "gain_error_pct = $&gain_error_pct"
* Rf from I_TRIM 0 to 0.5 uA; the trim step is 13.3 nA x Rf
alter Itr dc=0.5u
op
let rf_kohm = (v(vtemp) - $vhi) / 0.5e-6 / 1e3
let step_mv = 13.3e-9 * rf_kohm * 1e6
echo "rf_kohm = $&rf_kohm"
echo "step_mv = $&step_mv"

* settling to 1 mV of the value at the end of the 61 us phase
alter Vsb dc=0.7
tran 0.05u 900.00u 0 0.1u
* event 0: VTEMP about 1.5 V, array precharged to 0.5 V (pulled up 1 V)
let ts0 = 1
let tc0 = 1
meas tran vf0 find v(cs) at=261.00u
let e0 = abs(v(cs) - vf0)
meas tran ts0 when e0=1m cross=last from=200.01u to=261.00u
meas tran cf0 find v(vcm) at=261.00u
let c0 = abs(v(vcm) - cf0)
meas tran tc0 when c0=1m cross=last from=200.01u to=261.00u
meas tran xf0 find v(vx) at=261.00u
meas tran xk0 max v(vx) from=200.01u to=261.00u
let s0 = (ts0 - 200.01u) * 1e6
let sc0 = (tc0 - 200.01u) * 1e6
let k0 = (xk0 - xf0) * 1e3
echo "settle0_us = $&s0"
* event 1: VTEMP about 0.1 V, array precharged to 1.1 V (pulled down 1 V)
let ts1 = 1
let tc1 = 1
meas tran vf1 find v(cs) at=461.00u
let e1 = abs(v(cs) - vf1)
meas tran ts1 when e1=1m cross=last from=400.01u to=461.00u
meas tran cf1 find v(vcm) at=461.00u
let c1 = abs(v(vcm) - cf1)
meas tran tc1 when c1=1m cross=last from=400.01u to=461.00u
meas tran xf1 find v(vx) at=461.00u
meas tran xk1 max v(vx) from=400.01u to=461.00u
let s1 = (ts1 - 400.01u) * 1e6
let sc1 = (tc1 - 400.01u) * 1e6
let k1 = (xk1 - xf1) * 1e3
echo "settle1_us = $&s1"
* event 2: VTEMP about 1.5 V, array precharged to 0.0 V (pulled up 1.5 V from 0 V)
let ts2 = 1
let tc2 = 1
meas tran vf2 find v(cs) at=661.00u
let e2 = abs(v(cs) - vf2)
meas tran ts2 when e2=1m cross=last from=600.01u to=661.00u
meas tran cf2 find v(vcm) at=661.00u
let c2 = abs(v(vcm) - cf2)
meas tran tc2 when c2=1m cross=last from=600.01u to=661.00u
meas tran xf2 find v(vx) at=661.00u
meas tran xk2 max v(vx) from=600.01u to=661.00u
let s2 = (ts2 - 600.01u) * 1e6
let sc2 = (tc2 - 600.01u) * 1e6
let k2 = (xk2 - xf2) * 1e3
echo "settle2_us = $&s2"
* event 3: VTEMP about 0.1 V, array precharged to 1.6 V (pulled down 1.5 V from 1.6 V)
let ts3 = 1
let tc3 = 1
meas tran vf3 find v(cs) at=861.00u
let e3 = abs(v(cs) - vf3)
meas tran ts3 when e3=1m cross=last from=800.01u to=861.00u
meas tran cf3 find v(vcm) at=861.00u
let c3 = abs(v(vcm) - cf3)
meas tran tc3 when c3=1m cross=last from=800.01u to=861.00u
meas tran xf3 find v(vx) at=861.00u
meas tran xk3 max v(vx) from=800.01u to=861.00u
let s3 = (ts3 - 800.01u) * 1e6
let sc3 = (tc3 - 800.01u) * 1e6
let k3 = (xk3 - xf3) * 1e3
echo "settle3_us = $&s3"
* settle_us over the 1 V events, settle_max_us over all four
let settle_us = s0
if s1 > settle_us
  let settle_us = s1
end
let settle_max_us = settle_us
if s2 > settle_max_us
  let settle_max_us = s2
end
if s3 > settle_max_us
  let settle_max_us = s3
end
let vcm_settle_us = sc0
if sc1 > vcm_settle_us
  let vcm_settle_us = sc1
end
if sc2 > vcm_settle_us
  let vcm_settle_us = sc2
end
if sc3 > vcm_settle_us
  let vcm_settle_us = sc3
end
let vx_kick_mv = k0
if k1 > vx_kick_mv
  let vx_kick_mv = k1
end
if k2 > vx_kick_mv
  let vx_kick_mv = k2
end
if k3 > vx_kick_mv
  let vx_kick_mv = k3
end
echo "settle_us = $&settle_us"
echo "settle_max_us = $&settle_max_us"
echo "vcm_settle_us = $&vcm_settle_us"
echo "vx_kick_mv = $&vx_kick_mv"
* supply current before the first event
let iavg = 999
meas tran iavg avg i(V1) from=50u to=90u
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
