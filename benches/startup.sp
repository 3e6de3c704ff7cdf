* ============================================================================
* startup: the core under supply ramps, orders and a dip
* ============================================================================
* Three transients in one deck. A: VDDA and VREFADC ramp in 1 us, VCCD 200 us later. C: from A's
* state, VDDA dips 3.0 -> 2.0 -> 3.0 V. B: VCCD first, then VDDA ramps over 10 ms. The forced
* stuck states are the stuck bench's. alive_X is 1 when VREF5 and the core current sit in their
* windows at the end of run X; vref5_pp_mv is VREF5's peak-to-peak over the last 100 us of each
* run, so that an oscillating core cannot pass as alive.
.include sources.spice
.include ../levels/afe.spice

* ---- rails, reference and static pins (RSEL 4, TRIM 32) -------------------
VDDA     vdda            0  pwl(0 0 10u 0 11u {vdd})
VCCD     vccd            0  pwl(0 0 210u 0 211u {vccd})
VREF     vrefadc_source  0  pwl(0 0 10u 0 11u 1.6)
XPREF    vrefadc_source  vrefadc  reference_pin
VRS0     rsel0_source    0  0
VRS1     rsel1_source    0  0
VRS2     rsel2_source    0  pwl(0 0 210u 0 211u {vccd})
VT0      trim0_source    0  0
VT1      trim1_source    0  0
VT2      trim2_source    0  0
VT3      trim3_source    0  0
VT4      trim4_source    0  0
VT5      trim5_source    0  pwl(0 0 210u 0 211u {vccd})
XPRS0    rsel0_source    rsel0  logic_pin
XPRS1    rsel1_source    rsel1  logic_pin
XPRS2    rsel2_source    rsel2  logic_pin
XPT0     trim0_source    trim0  logic_pin
XPT1     trim1_source    trim1  logic_pin
XPT2     trim2_source    trim2  logic_pin
XPT3     trim3_source    trim3  logic_pin
XPT4     trim4_source    trim4  logic_pin
XPT5     trim5_source    trim5  logic_pin
.csparam vccd_c={vccd}
.csparam vdd_c={vdd}

* ---- the macro's analog side, converter idle -------------------------------
* SAMPLE follows VCCD: sar_ctrl holds it high in reset and while idle, so the array tracks VTL
XAFE vdda vccd 0 vrefadc rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ vtemp vcm vref5 vref18 ibout afe
VIBO     ibout           0  1.0
XLIM vdda vccd 0 vtemp vtl sar_limiter
XDAC vdda vccd 0 vrefadc vtl vcm vccd 0 0 0 0 0 0 0 0 top vcms sar_dac

* ---- start-up current probe --------------------------------------------------
* Closed only near the end of run A: it holds the start-up's gate node SU at 0 V, where the alive
* core holds it anyway, and carries the current that the start-up still draws.
SSENSE   xafe.xcore.su   sense  probe  0  probe_switch
VSENSE   sense           0  0
VPROBE   probe           0  pwl(0 0 380u 0 381u 1)
.model probe_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
save v(vref5) v(vref18) v(vtemp) v(vtl) v(vccd) v(vdda) i(vibo) i(vref) i(vsense)
* Each analysis is a plot of its own: what crosses between them goes through variables.
* alive: VREF5 within 1.2-1.6 V and IBOUT (I/4) within 0.75-2 uA at the end of the run.

* ---- A: VDDA first, 1 us ramp ----
tran 0.2u 400u
meas tran a_v5 find v(vref5) at=379u
meas tran a_i find i(vibo) at=379u
meas tran a_max18 max v(vref18)
meas tran a_maxtl max v(vtl)
meas tran a_pp pp v(vref5) from=279u to=379u
let a_ov = vecmax(v(vtl) - v(vccd))
meas tran a_iref max i(vref) from=60u to=200u
meas tran a_iremin min i(vref) from=60u to=200u
meas tran a_isu find i(vsense) at=399u
let a_alive = (a_v5 gt 1.2) * (a_v5 lt 1.6) * (a_i gt 0.75e-6) * (a_i lt 2e-6)
let a_irefu = max(abs(a_iref), abs(a_iremin))*1e6
let isun = abs(a_isu)*1e9
let a_ppm = a_pp*1000
echo "alive_a = $&a_alive"
echo "vref5_pp_a_mv = $&a_ppm"
echo "iref_vccd_off_ua = $&a_irefu"
echo "startup_residual_na = $&isun"
set m18 = "$&a_max18"
set mtl = "$&a_maxtl"
set mov = "$&a_ov"
set mpp = "$&a_ppm"

* ---- C: dip 3.0 -> 2.0 -> 3.0 V from A's state ----
alter @VPROBE[pwl] = [ 0 0 1 0 ]
alter @VDDA[pwl] = [ 0 0 10u 0 11u 3.0 300u 3.0 310u 2.0 400u 2.0 410u 3.0 ]
tran 0.2u 700u
meas tran c_v5 find v(vref5) at=699u
meas tran c_i find i(vibo) at=699u
meas tran c_max18 max v(vref18)
meas tran c_maxtl max v(vtl)
meas tran c_pp pp v(vref5) from=599u to=699u
let c_ov = vecmax(v(vtl) - v(vccd))
let c_alive = (c_v5 gt 1.2) * (c_v5 lt 1.6) * (c_i gt 0.75e-6) * (c_i lt 2e-6)
let c_ppm = c_pp*1000
echo "alive_c = $&c_alive"
echo "vref5_pp_c_mv = $&c_ppm"
let m = max($m18, c_max18)
set m18 = "$&m"
let m = max($mtl, c_maxtl)
set mtl = "$&m"
let m = max($mov, c_ov)
set mov = "$&m"
let m = max($mpp, c_ppm)
set mpp = "$&m"

* ---- B: VCCD first at 10 us, VDDA ramps 50 us .. 10.05 ms ----
alter @VCCD[pwl] = [ 0 0 10u 0 11u $&vccd_c ]
alter @VRS2[pwl] = [ 0 0 10u 0 11u $&vccd_c ]
alter @VT5[pwl] = [ 0 0 10u 0 11u $&vccd_c ]
alter @VDDA[pwl] = [ 0 0 50u 0 10.05m $&vdd_c ]
alter @VREF[pwl] = [ 0 0 50u 0 10.05m 1.6 ]
tran 5u 11m
meas tran b_v5 find v(vref5) at=10.99m
meas tran b_i find i(vibo) at=10.99m
meas tran b_max18 max v(vref18)
meas tran b_maxtl max v(vtl)
meas tran b_pp pp v(vref5) from=10.89m to=10.99m
let b_ov = vecmax(v(vtl) - v(vccd))
let b_alive = (b_v5 gt 1.2) * (b_v5 lt 1.6) * (b_i gt 0.75e-6) * (b_i lt 2e-6)
let b_ppm = b_pp*1000
echo "alive_b = $&b_alive"
echo "vref5_pp_b_mv = $&b_ppm"
let m = max($m18, b_max18)
set m18 = "$&m"
let m = max($mtl, b_maxtl)
set mtl = "$&m"
let m = max($mov, b_ov)
set mov = "$&m"
let m = max($mpp, b_ppm)
set mpp = "$&m"

* ---- worst of the three runs ----
echo "max_vref18_v = $m18"
echo "max_thin_side_v = $mtl"
echo "thin_over_vccd_v = $mov"
echo "vref5_pp_mv = $mpp"
.endc
.end
