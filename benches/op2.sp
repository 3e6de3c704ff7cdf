* ============================================================================
* op2: bench of the VSENSE buffer with op3 as its load
* ============================================================================
* VSB drives op3's Rg into its virtual ground at VX = 0.7 V, plus 2 pF of wire. op3 has its own
* supply, so idd_ua is op2's alone, IB included. I_TRIM is its mid code, 0.5 uA.
* Lb opens the loop for AC and closes it at DC; Cb drives it: T = -V(VSB)/V(INN).

* ---- op2, loop opened for AC -----------------------------------------------
V1   vdda  0    {vdd}
Iib  vdda  ib   1u
Vin  inp   0    dc 0.7
X1   vdda  0    inp inn vsb ib op2
Lb   vsb   inn  1e9
Cb   inn   ac   1
Vac  ac    0    dc 0 ac 1
Cw   vsb   0    2p

* ---- load: op3 on its own supply -------------------------------------------
V3   vdda3 0    {vdd}
Iib3 vdda3 ib3  1u
Vx   vx    0    0.7
Itr  inv   0    0.5u
Cinv inv   0    1p
X3   vdda3 0    vx vsb inv vtemp ib3 op3
Cl   vtemp 0    1p

.control
save v(vsb) v(inn) v(inp) v(vtemp) v(inv) v(x1.tail) v(x1.fr) i(V1)
* a failed measure prints -999
let ugf = -999
let ph = -999
let f180 = -999
let gmarg = -999
let vddc = @V1[dc]

* offset at VIN = 0.7 V
op
let offset_mv = (v(vsb) - v(inp)) * 1e3
echo "offset_mv = $&offset_mv"

* loop gain; gain_db at 0.1 Hz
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

* input range at VDDA 3.0 V: errors and Vsd at VIN = 0.3 and 1.2 V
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

* supply current from a transient, at the corner's VDDA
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
