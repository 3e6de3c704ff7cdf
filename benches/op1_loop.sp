* ============================================================================
* op1_loop: stability and headroom of the core loop
* ============================================================================
* The loop is broken at op1's inputs, which are gates: DC closes through 1 GH, AC is injected on
* INP with INN held, and T = -(v(n2) - v(vref5)) / v(inj) is the loop gain. VREF5 and VREF18 are
* pins: the loaded runs put their load limit, 10 pF, on one or both.
VDDA vdda 0 {vdd}
* RSEL selects at VDDA levels (lvlshift's outputs): RSEL 4 = 100b
VRS0 rs0 0 0
VRS1 rs1 0 0
VRS2 rs2 0 {vdd}
VRS0B rs0b 0 {vdd}
VRS1B rs1b 0 {vdd}
VRS2B rs2b 0 0
XCORE vdda 0 pg n2 vref5 vref18 vsense ibout ib1 ib2 ib3 itr rs0 rs1 rs2 rs0b rs1b rs2b ztc_core
XOP1 vdda 0 ip in pg ib1 op1
* loads of the other bias copies: op2's and op3's bias diodes, trim_dac's, IBOUT's probe
VIB2 ib2 0 1.0
VIB3 ib3 0 1.0
VITR itr 0 0.6
VIBO ibout 0 1.0
L1 n2 ip 1G
L2 vref5 in 1G
C1 ip inj 1
C2 in 0 1
VINJ inj 0 dc 0 ac 1

* ---- pin loads, off until the loaded runs ----
CL5  vref5  0 1f
CL18 vref18 0 1f

.control
save v(inj) v(n2) v(vref5) v(ip) v(in) v(pg) i(vibo) v(xop1.tail) v(xop1.fa) v(xop1.fb) v(xop1.na) v(xop1.nb) v(xop1.xa) v(vdda) v(xcore.c1a) v(xcore.c2a) v(xcore.pcas)
op
let vddv = v(vdda)
set vdds = "$&vddv"
let icore = 4e6*i(vibo)
echo "i_core_ua = $&icore"
* op1 headroom (Siatherm review table, R9): tail sink Vds, folding sources' Vsd, NMOS mirror Vds, and
* the core mirror's Vsd in the M1 and R-M2 branches
let m_tail = v(xop1.tail)
let m_fold = vddv - max(v(xop1.fa), v(xop1.fb))
let m_nmir = min(v(xop1.na), v(xop1.nb))
let m_mir1 = vddv - v(xcore.c1a)
let m_mir2 = vddv - v(xcore.c2a)
let m_cas1 = v(xcore.c1a) - v(vref5)
let m_cas2 = v(xcore.c2a) - v(n2)
echo "op1_tail_vds_v = $&m_tail"
echo "op1_fold_vsd_v = $&m_fold"
echo "op1_nmirror_vds_v = $&m_nmir"
echo "core_mirror_vsd_v = $&m_mir1"
echo "core_mirror2_vsd_v = $&m_mir2"
echo "core_cascode_vsd_v = $&m_cas1"
echo "core_cascode2_vsd_v = $&m_cas2"
let vpg = v(pg)
echo "pg_v = $&vpg"
* loop gain, RSEL 4
ac dec 20 0.01 100Meg
let t = -(v(n2) - v(vref5))/v(inj)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tdb at=0.1
meas ac ugf_hz when tdb=0
meas ac ph_ugf find tph when tdb=0
let pm = 180 + ph_ugf
echo "loop_gain_db = $&gain_db"
let ugfk = ugf_hz/1000
echo "ugf_khz = $&ugfk"
echo "pm_deg = $&pm"
set pm4s = "$&pm"
* op1's own gain: from INP to PG with the core's PG load, at 0.1 Hz (its pole is near 10 Hz)
let a_op = db(v(pg)/v(inj))
meas ac op1_gain find a_op at=0.1
echo "op1_gain_db = $&op1_gain"
* RSEL 0
alter VRS2 = 0
alter VRS2B = $vdds
ac dec 20 0.01 100Meg
let t0 = -(v(n2) - v(vref5))/v(inj)
let tdb0 = db(t0)
let tph0 = 180/pi*cph(t0)
meas ac ugf0 when tdb0=0
meas ac ph0 find tph0 when tdb0=0
let pm0 = 180 + ph0
echo "pm_rsel0_deg = $&pm0"
set pm0s = "$&pm0"
* RSEL 7
alter VRS0 = $vdds
alter VRS1 = $vdds
alter VRS2 = $vdds
alter VRS0B = 0
alter VRS1B = 0
alter VRS2B = 0
ac dec 20 0.01 100Meg
let t7 = -(v(n2) - v(vref5))/v(inj)
let tdb7 = db(t7)
let tph7 = 180/pi*cph(t7)
meas ac ugf7 when tdb7=0
meas ac ph7 find tph7 when tdb7=0
let pm7 = 180 + ph7
echo "pm_rsel7_deg = $&pm7"
set pm7s = "$&pm7"

* ---- RSEL 4, pins loaded: both, VREF18 alone, VREF5 alone ----
alter VRS0 = 0
alter VRS1 = 0
alter VRS0B = $vdds
alter VRS1B = $vdds
alter VRS2B = 0
alter CL5 = 10p
alter CL18 = 10p
ac dec 20 0.01 100Meg
let tl = -(v(n2) - v(vref5))/v(inj)
meas ac phl find vp(tl) when vdb(tl)=0
let pml = 180 + 180/pi*phl
echo "pm_load_both_deg = $&pml"
set pmls = "$&pml"
alter CL5 = 1f
ac dec 20 0.01 100Meg
let tm = -(v(n2) - v(vref5))/v(inj)
meas ac phm find vp(tm) when vdb(tm)=0
let pmm = 180 + 180/pi*phm
echo "pm_load_vref18_deg = $&pmm"
set pmms = "$&pmm"
alter CL5 = 10p
alter CL18 = 1f
ac dec 20 0.01 100Meg
let tn = -(v(n2) - v(vref5))/v(inj)
meas ac phn find vp(tn) when vdb(tn)=0
let pmn = 180 + 180/pi*phn
echo "pm_load_vref5_deg = $&pmn"

* ---- worst of every run ----
let pm7v = $pm7s
let pmlv = $pmls
let pmmv = $pmms
let pmmin = $pm4s
let pm0v = $pm0s
if pm0v < pmmin
  let pmmin = pm0v
end
if pm7v < pmmin
  let pmmin = pm7v
end
if pmlv < pmmin
  let pmmin = pmlv
end
if pmmv < pmmin
  let pmmin = pmmv
end
if pmn < pmmin
  let pmmin = pmn
end
echo "pm_min_deg = $&pmmin"
.endc
.end
