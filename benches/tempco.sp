* ============================================================================
* tempco: VTEMP and the ZTC voltages over -40 to 125 C
* ============================================================================
* The sweep overrides the corner's temperature. The post script reads tempco.txt.
.include afe_fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(vtemp) v(vref5) v(vref18) v(xafe.vsense) v(xafe.vsb) i(vibo) v(vccd)
dc temp -40 125 5
wrdata tempco.txt v(vtemp) v(vref5) v(vref18) v(xafe.vsense) v(xafe.vsb) i(vibo)

* RSEL steps at 25 C, from RSEL 4 to 0, 3, 5 and 7 (Siatherm review table, R1 and R7)
* Each operating point is its own plot, so values cross between them as variables. RSEL 4 at
* 25 C is the sweep's point 13, solved from a cold start as an operating point is.
let vcc = v(vccd)[13]
set vccs = "$&vcc"
let vtemp25 = v(vtemp)[13]
set v4 = "$&vtemp25"
option temp=25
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

* mV a step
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
