* ============================================================================
* ztc_core: the core alone, closed by an ideal loop amplifier
* ============================================================================
* A behavioural amplifier in op1's place drives PG so that N2 = VREF5, gain 1000 and clamped to
* the rails. IB1-IB3, ITR and IBOUT sink into fixed levels; IBOUT's copy gives the core current.
VDDA vdda 0 {vdd}
* RSEL 4 = 100b, at VDDA levels
VRS0  rs0  0 0
VRS1  rs1  0 0
VRS2  rs2  0 {vdd}
VRS0B rs0b 0 {vdd}
VRS1B rs1b 0 {vdd}
VRS2B rs2b 0 0
XCORE vdda 0 pg n2 vref5 vref18 vsense ibout ib1 ib2 ib3 itr rs0 rs1 rs2 rs0b rs1b rs2b ztc_core

* ---- ideal loop amplifier --------------------------------------------------
BLOOP pg 0 V = max(0, min(v(vdda), v(vdda) - 1.2 + 1000 * (v(n2) - v(vref5))))

* ---- bias copies' loads ----------------------------------------------------
VIB1 ib1   0 1.0
VIB2 ib2   0 1.0
VIB3 ib3   0 1.0
VITR itr   0 0.6
VIBO ibout 0 1.0

.control
save v(vref5) v(vref18) v(n2) v(pg) v(vsense) i(vibo)
op
let icore = 4e6 * i(vibo)
let v5    = v(vref5)
let v18   = v(vref18)
let vs    = v(vsense)
let loop  = 1000 * (v(n2) - v(vref5))
echo "i_core_ua = $&icore"
echo "vref5_v = $&v5"
echo "vref18_v = $&v18"
echo "vsense_v = $&vs"
echo "loop_error_mv = $&loop"
.endc
.end
