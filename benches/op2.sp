op2 bench: unity buffer of VSENSE with its real load (op3), gain, phase margin, offset, input range, current
* op2 is loaded as in the level above: its output VSB drives op3's Rg (65.7 kOhm into op3's
* virtual ground INV at VX = 0.7 V) plus 2 pF of wire. op3 runs from its own supply so that idd_ua
* is op2's alone (IB included); VX is an ideal 0.7 V here, trim_dac is I_TRIM = 0.5 uA (mid code)
* with 1 pF on INV, and op3's output carries the 1 pF of sar_limiter and the DAC between samples.
* The loop is broken for AC by Lb (DC closed: INN = VSB) and driven through Cb: T = -V(VSB)/V(INN).
* Figures:
*   gain_db    loop gain at 0.1 Hz (= open-loop gain with the load, op2 is a unity buffer)
*   ugf_khz    loop-gain crossover;  pm_deg  phase margin there;  gm_db  gain margin
*   offset_mv  VSB - VIN at VIN = 0.7 V, VDDA of the corner (with --samples: one seed a run)
*   err_lo_mv, err_hi_mv  VSB - VIN at VIN = 0.3 V and 1.2 V, VDDA = 3.0 V (the input range)
*   tail_vsd_v  Vsd of the tail source at VIN = 1.2 V, 3.0 V;  pair_vsd_v  Vsd of MP1 at VIN = 0.3 V
*   idd_ua     mean I(VDDA) of op2 over a 20 us transient at VIN = 0.7 V, IB's 1 uA included

V1 vdda 0 {vdd}
Iib vdda ib 1u
Vin inp 0 dc 0.7
X1 vdda 0 inp inn vsb ib op2
Lb vsb inn 1e9
Cb inn ac 1
Vac ac 0 dc 0 ac 1
Cw vsb 0 2p

* the load: op3 as in the chain, on its own supply
V3 vdda3 0 {vdd}
Iib3 vdda3 ib3 1u
Vx vx 0 0.7
Itr inv 0 0.5u
Cinv inv 0 1p
X3 vdda3 0 vx vsb inv vtemp ib3 op3
Cl vtemp 0 1p

.control
save v(vsb) v(inn) v(inp) v(vtemp) v(inv) v(x1.tail) v(x1.fr) i(V1)
* sentinels: a failed measure prints -999
let ugf = -999
let ph = -999
let f180 = -999
let gmarg = -999
let vddc = @V1[dc]

op
let offset_mv = (v(vsb) - v(inp)) * 1e3
echo "offset_mv = $&offset_mv"

ac dec 40 0.1 100meg
let T = -v(vsb)/v(inn)
let tdb = db(T)
let tph = 180/pi*cph(T)
meas ac g0 find tdb at=0.1
meas ac ugf when tdb=0
meas ac ph find tph at=ugf
meas ac f180 when tph=-180
meas ac gmarg find tdb at=f180
let pm_deg = 180 + ph
let ugf_khz = ugf/1e3
let gm_db = -gmarg
echo "gain_db = $&g0"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"

* input range at the lowest supply
alter V1 dc=3.0
alter V3 dc=3.0
alter Vin dc=0.3
op
let err_lo_mv = (v(vsb) - 0.3) * 1e3
let pair_vsd_v = v(x1.tail) - v(x1.fr)
echo "err_lo_mv = $&err_lo_mv"
echo "pair_vsd_v = $&pair_vsd_v"
alter Vin dc=1.2
op
let err_hi_mv = (v(vsb) - 1.2) * 1e3
let tail_vsd_v = 3.0 - v(x1.tail)
echo "err_hi_mv = $&err_hi_mv"
echo "tail_vsd_v = $&tail_vsd_v"

* supply current from a transient, back at the corner's supply
alter V1 dc=$&vddc
alter V3 dc=$&vddc
alter Vin dc=0.7
let iavg = 999
tran 0.1u 20u
meas tran iavg avg i(V1) from=10u to=20u
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
