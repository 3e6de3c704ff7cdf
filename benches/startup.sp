Siatherm startup: core start-up under supply ramps, orders and dips; thin-oxide voltages
* Design review R5 and R6; issue 4, case 3 (VREFADC before VCCD). One deck, three transients:
*  A  VDDA (to the corner's value) and VREFADC ramp in 1 us, VCCD 200 us later (VDDA first)
*  B  VCCD first, then VDDA ramps to the corner's value over 10 ms
*  C  from A's end: VDDA dips 3.0 -> 2.0 -> 3.0 V
* The forced stuck states (.ic) and the control run are the stuck bench's.
* Printed: alive_X (1 when VREF5 and the core current are in their windows at the end), the highest
* voltage on the thin-oxide terminals (M2's VREF18; the thin side of sar_limiter), VREFADC's current
* while VCCD is off, and the start-up's residual current.
.include levels/afe.spice

VDDA vdda 0 pwl(0 0 10u 0 11u {vdd})
VCCD vccd 0 pwl(0 0 210u 0 211u {vccd})
VREF vrefadc 0 pwl(0 0 10u 0 11u 1.6)
* RSEL 4, TRIM 32
VRS0 rsel0 0 0
VRS1 rsel1 0 0
VRS2 rsel2 0 pwl(0 0 210u 0 211u {vccd})
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 pwl(0 0 210u 0 211u {vccd})
.csparam vccd_c={vccd}
.csparam vdd_c={vdd}
XAFE vdda vccd 0 vrefadc rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ vtemp vcm vref5 vref18 ibout afe
VIBO ibout 0 1.0
* the converter's input side: the limiter and the array, idle (SAMPLE low, bits low)
XLIM vdda vccd 0 vtemp vtl sar_limiter
XDAC vccd 0 vrefadc vtl vcm 0 0 0 0 0 0 0 0 0 top vcms sar_dac

.control
save v(vref5) v(vref18) v(vtemp) v(vtl) v(vccd) v(vdda) i(vibo) i(vref) v(xafe.pg) v(xafe.n2)
save @m.xafe.xcore.xsup10.msky130_fd_pr__pfet_g5v0d10v5[id]
* Each analysis is a plot of its own: what crosses between them goes through variables ($name).
* alive: VREF5 within 1.2-1.6 V and IBOUT (I/4) within 0.75-2 uA at the end of the run.
* ---- A: VDDA first, 1 us ramp; 400 us
tran 0.2u 400u
meas tran a_v5 find v(vref5) at=399u
meas tran a_i find i(vibo) at=399u
meas tran a_max18 max v(vref18)
meas tran a_maxtl max v(vtl)
let a_ov = vecmax(v(vtl) - v(vccd))
meas tran a_iref max i(vref) from=60u to=200u
meas tran a_iremin min i(vref) from=60u to=200u
meas tran a_isu find @m.xafe.xcore.xsup10.msky130_fd_pr__pfet_g5v0d10v5[id] at=399u
let a_alive = (a_v5 gt 1.2) * (a_v5 lt 1.6) * (a_i gt 0.75e-6) * (a_i lt 2e-6)
let a_irefu = max(abs(a_iref), abs(a_iremin))*1e6
let isun = abs(a_isu)*1e9
echo "alive_a = $&a_alive"
echo "iref_vccd_off_ua = $&a_irefu"
echo "startup_residual_na = $&isun"
set m18 = "$&a_max18"
set mtl = "$&a_maxtl"
set mov = "$&a_ov"
* ---- C: dip 3.0 -> 2.0 -> 3.0 V after A's state (300 us after start)
alter @VDDA[pwl] = [ 0 0 10u 0 11u 3.0 300u 3.0 310u 2.0 400u 2.0 410u 3.0 ]
tran 0.2u 700u
meas tran c_v5 find v(vref5) at=699u
meas tran c_i find i(vibo) at=699u
meas tran c_max18 max v(vref18)
meas tran c_maxtl max v(vtl)
let c_ov = vecmax(v(vtl) - v(vccd))
let c_alive = (c_v5 gt 1.2) * (c_v5 lt 1.6) * (c_i gt 0.75e-6) * (c_i lt 2e-6)
echo "alive_c = $&c_alive"
let m = max($m18, c_max18)
set m18 = "$&m"
let m = max($mtl, c_maxtl)
set mtl = "$&m"
let m = max($mov, c_ov)
set mov = "$&m"
* ---- B: VCCD first at 10 us, VDDA ramps 50 us .. 10.05 ms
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
let b_ov = vecmax(v(vtl) - v(vccd))
let b_alive = (b_v5 gt 1.2) * (b_v5 lt 1.6) * (b_i gt 0.75e-6) * (b_i lt 2e-6)
echo "alive_b = $&b_alive"
let m = max($m18, b_max18)
set m18 = "$&m"
let m = max($mtl, b_maxtl)
set mtl = "$&m"
let m = max($mov, b_ov)
set mov = "$&m"
echo "max_vref18_v = $m18"
echo "max_thin_side_v = $mtl"
echo "thin_over_vccd_v = $mov"
.endc
.end
