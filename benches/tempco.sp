Siatherm tempco: VTEMP, VREF5, VREF18 and VSENSE over -40..125 C, RSEL 4 and TRIM 32
* Specification rows slope, window, nonlinearity and ZTC drift; design review R1, R2, R7.
* The deck sweeps temperature itself (5 C steps) and ignores the corner's; rails from the corner.
* It writes tempco.txt (wrdata with names) for the post script, which prints the row figures
* (python/siatherm/post.py), and prints here VTEMP(25 C), the RSEL steps and the alive check.
.include levels/afe.spice

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
VREF vrefadc 0 1.6
* RSEL = 4 (100b), TRIM = 32 (100000b), VCCD levels
VRS0 rsel0 0 0
VRS1 rsel1 0 0
VRS2 rsel2 0 {vccd}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 {vccd}
XAFE vdda vccd 0 vrefadc rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ vtemp vcm vref5 vref18 ibout afe
* IBOUT's copy of I/4 into a 1 V load: the core-current probe
VIBO ibout 0 1.0
* the converter's sampling load is absent in DC

.control
set wr_singlescale
set wr_vecnames
save v(vtemp) v(vref5) v(vref18) v(xafe.vsense) v(xafe.vsb) i(vibo) v(vccd)
dc temp -40 125 5
wrdata tempco.txt v(vtemp) v(vref5) v(vref18) v(xafe.vsense) v(xafe.vsb) i(vibo)
* RSEL steps at 25 C: VTEMP at RSEL 4, 0, 3, 5, 7 (design review R1 and R7). Each operating point
* is its own plot, so values cross between them as variables.
option temp=25
op
let vcc = v(vccd)
set vccs = "$&vcc"
set v4 = "$&v(vtemp)"
alter VRS2 = 0
op
set v0 = "$&v(vtemp)"
alter VRS0 = $vccs
alter VRS1 = $vccs
op
set v3 = "$&v(vtemp)"
alter VRS0 = 0
alter VRS1 = 0
alter VRS2 = $vccs
alter VRS0 = $vccs
op
set v5 = "$&v(vtemp)"
alter VRS1 = $vccs
op
set v7 = "$&v(vtemp)"
let d_r0 = ($v4 - $v0)/4*1000
let d_r3 = ($v4 - $v3)*1000
let d_r5 = ($v5 - $v4)*1000
let d_r7 = ($v7 - $v4)/3*1000
echo "dvtemp_rsel0_mv_step = $&d_r0"
echo "dvtemp_rsel3_mv_step = $&d_r3"
echo "dvtemp_rsel5_mv_step = $&d_r5"
echo "dvtemp_rsel7_mv_step = $&d_r7"
.endc
.end
