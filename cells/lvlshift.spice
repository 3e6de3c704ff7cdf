* ============================================================================
* lvlshift: VCCD to VDDA level shifter for static pins
* ============================================================================
* A thin inverter on VCCD makes AB; thick pull-downs on A and AB set a thick cross-coupled PMOS
* latch on VDDA, buffered to Y = A and YB = not A. While VCCD is off or falls below about 0.8 V, a
* VDDA-side detector on VCCD resets the latch to Y low, so that a part whose core rail drops keeps
* no stale TRIM or RSEL bit.
.subckt lvlshift VDDA VCCD VSSA A Y YB

* ---- input inverter, VCCD ---------------------------------------------------
* L 0.35 um: an off L 0.15 um thin PMOS leaks 0.15 uA at ff, 125 C.
XIP   ab    A     VCCD  VCCD  sky130_fd_pr__pfet_01v8       L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN   ab    A     VSSA  VSSA  sky130_fd_pr__nfet_01v8       L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- latch, VDDA -------------------------------------------------------------
* Pull-downs W/L 2/0.5 overpower the 0.42/2 latch PMOS by about five times at 1.62 V of drive.
XN1   x1    A     VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  L=0.5  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2   x2    ab    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  L=0.5  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1   x1    x2    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=2    W=0.6  ad=0.17 as=0.17 pd=1.78 ps=1.78 ; wider, power-up
XP2   x2    x1    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=2    W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK   x2    x1    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  L=4    W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak keeper
XC1   VDDA  x1    sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; power-up steering
XC2   x2    VSSA  sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* ---- VCCD-low reset ----------------------------------------------------------
* LOW rises when VCCD is below a thick NMOS threshold: a long PMOS with its gate on VCCD pulls
* up, barely on while VCCD is up (Vsg = VDDA - VCCD), and the NMOS on VCCD pulls down. LOW then
* holds x2 low, and the latch keeps Y low. Five L 20 um PMOS in series hold the static current
* with VCCD up to tens of nA.
XDP1  l1    VCCD  VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=20   W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2  l2    VCCD  l1    VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=20   W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP3  l3    VCCD  l2    VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=20   W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP4  l4    VCCD  l3    VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=20   W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP5  low   VCCD  l4    VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=20   W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN   low   VCCD  VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  L=1    W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRST  x2    low   VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  L=0.5  W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset

* ---- output inverters, VDDA --------------------------------------------------
XO1P  Y     x1    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=0.5  W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO1N  Y     x1    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  L=0.5  W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2P  YB    x2    VDDA  VDDA  sky130_fd_pr__pfet_g5v0d10v5  L=0.5  W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO2N  YB    x2    VSSA  VSSA  sky130_fd_pr__nfet_g5v0d10v5  L=0.5  W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- wire loads, 0.1 fF/um of estimated route ----
CWX1  x1    VSSA  3f ; 30 um, latch
CWX2  x2    VSSA  3f ; 30 um, latch
CWAB  ab    VSSA  2f ; 20 um, input inverter
CWLOW low   VSSA  2f ; 20 um, reset
.ends lvlshift
