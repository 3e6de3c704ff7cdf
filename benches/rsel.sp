* ============================================================================
* rsel: the RSEL switches' on-resistance and leakage in the core
* ============================================================================
* ron_pct: at RSEL 0 every switch is on and carries the core current; the largest drop across one
* switch over the drop across the whole of R, in percent. The core current cancels, so the figure
* is Ron over R. leak_pct: with RSEL 7 every switch is off; three copies of the switch, biased at
* the segment nodes' voltages of the same run, give the off switches' junction and channel leakage
* against the core current, in percent.
.include afe_fixture.spice

* ---- off-switch copies at the segments' node voltages (RSEL 7) ----------------
ES2      s2c   0  xafe.xcore.s2   0  1
ES1      s1c   0  xafe.xcore.s1   0  1
ES0      s0c   0  xafe.xcore.s0   0  1
E18      v18c  0  vref18          0  1
VD2      s2c   d2  0
VD1      s1c   d1  0
VD0      s0c   d0  0
VB       body  0   0
XSW2C    d2  0  s1c   body  sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 ad=17.4 as=20.3 pd=69 ps=81
XSW1C    d1  0  s0c   body  sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 ad=17.4 as=20.3 pd=69 ps=81
XSW0C    d0  0  v18c  body  sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 ad=17.4 as=20.3 pd=69 ps=81

.control
save v(vref18) v(xafe.n2) v(xafe.xcore.s2) v(xafe.xcore.s1) v(xafe.xcore.s0) i(vibo) i(vd2) i(vd1) i(vd0) i(vb) v(vccd)

* ---- RSEL 0: every switch on ----
alter VRS2 = 0
op
let vcc = v(vccd)
set vccs = "$&vcc"
let r_all = v(xafe.n2) - v(vref18)
let sw2 = v(xafe.xcore.s2) - v(xafe.xcore.s1)
let sw1 = v(xafe.xcore.s1) - v(xafe.xcore.s0)
let sw0 = v(xafe.xcore.s0) - v(vref18)
let ron_pct = 100*max(max(sw2, sw1), sw0)/r_all
echo "ron_pct = $&ron_pct"

* ---- RSEL 7: every switch off ----
alter VRS0 = $vccs
alter VRS1 = $vccs
alter VRS2 = $vccs
op
let icore = 4*i(vibo)
let ileak = abs(i(vb)) + abs(i(vd2)) + abs(i(vd1)) + abs(i(vd0))
let leak_pct = 100*ileak/icore
let leak_na = ileak*1e9
echo "leak_na = $&leak_na"
echo "leak_pct = $&leak_pct"
.endc
.end
