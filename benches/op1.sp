Siatherm op1: open-loop gain of op1 alone, 1 uA into IB, the core's PG load
* ============================================================================
* op1.sp: open-loop gain of op1 alone
* ============================================================================
* A DC servo holds OUT at the PG level (VDDA - 1.2 V) with INN at VREF5. Its 1 GOhm and 1 F filter
* grounds X above a microhertz, so the AC source on INP sees op1's open loop. The servo stays off
* the AC path: 1 GH and 1 GF in the path left the AC matrix ill-conditioned, its solution noise above
* a few kilohertz.

* ---- supplies and bias -----------------------------------------------------
VDDA  vdda 0 {vdd}
IIB   vdda ib 1u
VCM   cm   0 1.33
VTGT  tgt  0 {vdd-1.2}

* ---- op1 and its load ------------------------------------------------------
XOP1  vdda 0 inp cm out ib op1
* the core's mirror gates on PG
CPG   out  0 1.5p

* ---- servo and injection ---------------------------------------------------
EFB   fb   cm  tgt out 1
RFB   fb   x   1G
CFB   x    0   1
VINJ  inp  x   dc 0 ac 1

.control
save v(out) i(vdda)
op
let idd = -i(vdda)*1e6
echo "supply_ua = $&idd"
let vout = v(out)
echo "out_v = $&vout"
ac dec 10 0.01 100Meg
let a = db(v(out))
meas ac gain_db find a at=0.1
meas ac ugf_hz when a=0
let ugfk = ugf_hz/1000
echo "ugf_khz = $&ugfk"
.endc
.end
