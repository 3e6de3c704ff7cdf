* ============================================================================
* stuck: the core leaves forced stuck states
* ============================================================================
* Siatherm review table, R6. A .ic holds the core dead while the operating point is found: PG at
* VDDA, so the mirrors are off, and VREF5, N2 and VREF18 at 0 V. The transient then lets go.

.include levels/afe.spice

* ---- rails, RSEL 4 and TRIM 32 ---------------------------------------------
VDDA vdda    0 {vdd}
VCCD vccd    0 {vccd}
VREF vrefadc 0 1.6
VRS0 rsel0   0 0
VRS1 rsel1   0 0
VRS2 rsel2   0 {vccd}
VT0  trim0   0 0
VT1  trim1   0 0
VT2  trim2   0 0
VT3  trim3   0 0
VT4  trim4   0 0
VT5  trim5   0 {vccd}

* ---- the front end ---------------------------------------------------------
XAFE vdda vccd 0 vrefadc rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ vtemp vcm vref5 vref18 ibout afe
VIBO ibout 0 1.0

* ---- start-up kill switch, on only in the control run ----------------------
SKILL xafe.xcore.su 0 kill 0 swkill
VKILL kill 0 0
.model swkill sw vt=0.5 vh=0.1 ron=100 roff=1e12
.csparam vccd_c={vccd}

* ---- stuck state -----------------------------------------------------------
.ic v(xafe.pg)={vdd} v(vref5)=0 v(xafe.n2)=0 v(vref18)=0

.control
save v(vref5) v(vref18) i(vibo) v(xafe.pg)
* Each transient is a plot of its own: figures are printed as soon as they are measured.
* alive: VREF5 and I/4 inside their windows at 200 us
* RSEL 4
tran 0.1u 200u
meas tran v5 find v(vref5) at=199u
meas tran ib find i(vibo) at=199u
meas tran m18 max v(vref18)
let al = (v5 gt 1.2) * (v5 lt 1.6) * (ib gt 0.75e-6) * (ib lt 2e-6)
echo "alive_rsel4 = $&al"
set m18s = "$&m18"

* RSEL 0
alter VRS2 = 0
tran 0.1u 200u
meas tran v5 find v(vref5) at=199u
meas tran ib find i(vibo) at=199u
meas tran m18 max v(vref18)
let al = (v5 gt 1.2) * (v5 lt 1.6) * (ib gt 0.75e-6) * (ib lt 2e-6)
echo "alive_rsel0 = $&al"
let m = max($m18s, m18)
set m18s = "$&m"

* RSEL 7
alter VRS0 = $&vccd_c
alter VRS1 = $&vccd_c
alter VRS2 = $&vccd_c
tran 0.1u 200u
meas tran v5 find v(vref5) at=199u
meas tran ib find i(vibo) at=199u
meas tran m18 max v(vref18)
let al = (v5 gt 1.2) * (v5 lt 1.6) * (ib gt 0.75e-6) * (ib lt 2e-6)
echo "alive_rsel7 = $&al"
let m = max($m18s, m18)
echo "max_vref18_v = $&m"

* control: RSEL 4 with the start-up held off, the stuck state must hold
alter VRS0 = 0
alter VRS1 = 0
alter VKILL = 1
tran 0.1u 200u
meas tran v5 find v(vref5) at=199u
let dead = v5 lt 0.3
echo "control_dead = $&dead"
echo "control_vref5_v = $&v5"
.endc
.end
