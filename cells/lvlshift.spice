* lvlshift: VCCD to VDDA level shifter for the static TRIM and RSEL pins (nine copies).
* A thin inverter on VCCD makes AB; thick NMOS pull-downs (gates A and AB, 1.62-1.98 V drive)
* set a thick cross-coupled PMOS pair on VDDA; thick inverters buffer the latch nodes to Y and YB.
* No static current with both rails on (every node at a rail; leakage only).
* VCCD off (A = AB = 0 V): both pull-downs are off and the latch is held by its own devices in the
* state Y low, YB high:
*  - NMOS keeper MK on the x2 side (gate x1): once x1 is high it holds x2 low, so the state
*    x1 high / x2 low keeps itself with no input;
*  - at a VDDA ramp with VCCD off, the MIM capacitor from VDDA to x1, the one from x2 to VSSA, and
*    the wider PMOS on x1 make x1 follow VDDA and x2 stay low.
* Limit: if VCCD drops after both rails were on with A high, the latch keeps Y high (nothing is left
* to flip it: with no static current, no VDDA-side device can sense that VCCD has gone).
* x1 = NOT A, x2 = A at VDDA level; Y = inv(x1) = A, YB = inv(x2) = NOT A.
.subckt lvlshift VDDA VCCD VSSA A Y YB
* thin input inverter on VCCD; L = 0.35 um (an off L = 0.15 um thin PMOS leaks 0.15 uA at ff, 125 C)
XIP ab A VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN ab A VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* thick pull-downs, W/L = 2/0.5: with 1.62 V on the gate (ss, -40 C) they overpower the
* 0.42/2 PMOS of the latch (Vsg up to 3.6 V) by about 5 times
XN1 x1 A VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 x2 ab VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled thick PMOS, long and narrow so the pull-downs win; x1's a little wider (power-up)
XP1 x1 x2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.6 ad=0.17 as=0.17 pd=1.78 ps=1.78
XP2 x2 x1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper: holds x2 low while x1 is high (VCCD off); weak, so that N2 need not fight it
XMK x2 x1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-up steering: 4 x 4 um MIM (34 fF) from VDDA to x1 and from x2 to VSSA
XC1 VDDA x1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2 x2 VSSA sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* output inverters on VDDA (thick)
XO1P Y x1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO1N Y x1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2P YB x2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO2N YB x2 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lvlshift
