* sar_limiter: keeps VTEMP (op3's output on VDDA, up to 3.6 V while railing) off the converter's
* thin-oxide sampling gate. A series nfet_g5v0d10v5 pass device MP from IN to OUT has its gate VG at
* VCCD plus the Vgs of a replica MR (same size, source at VCCD, same body VSSA) carrying Irep: with
* OUT at VCCD the pass device would carry Irep.
* Thin-side clamp: a thin PMOS replica MQR (source at VCCD, diode, current Iq) sets VGP = VCCD - Vsg;
* the bleed PMOS MQB (4 x MQR; source OUT, gate VGP) sinks 4 Iq > Irep once OUT reaches VCCD, so OUT
* stops at or just below VCCD whatever IN does. Below VCCD the bleed falls e-fold every n Vt: at
* IN = 1.5 V and VCCD = 1.62 V it takes 7-19 nA, which drops 0.06-0.5 mV across the pass device
* (a bleed that stayed on would cost millivolts there: the pass device then has its source only
* 0.12 V below the replica's, so it is near its threshold).
* Bias: the three sink stacks have their gates at VCCD, so with VCCD off nothing is biased: VG falls
* to VCCD (0 V) through the replica and the pass device is off (OUT cut off from IN).
* Currents at tt: bias 0.13 uA and replica 0.27 uA from VDDA (the replica's returns into VCCD),
* Iq 0.13 uA from VCCD; the bleed only while IN is above VCCD.
.subckt sar_limiter VDDA VCCD VSSA IN OUT
* bias sink: four long thick NMOS in series, gates at VCCD (W/L = 0.42/80 in all): 0.13 uA at tt
XNB1 pb VCCD nb1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB2 nb1 VCCD nb2 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB3 nb2 VCCD nb3 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4 nb3 VCCD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS mirror 1:2, long (L = 4 um): Irep = twice the bias; its output needs only ~0.1 V to VDDA in
* weak inversion (VG sits at 2.9-3.0 V)
XPD pb pb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM vg pb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica: diode from VG to VCCD, the pass device's size and body (VSSA)
XMR vg vg VCCD VSSA sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* pass device, W/L = 20/1: near its threshold at IN = 1.5 V, VCCD = 1.62 V, still tens of kOhm at
* most: 10 pF settles in well under 61 us
XMP IN vg OUT VSSA sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* clamp: Iq from a third stack (gates at VCCD, 0.13 uA at tt) into the PMOS replica; W/L = 1/1 and
* 4/1 (separate instances: 2.9 mV sigma between them, a few mV on the clamp level)
XNQ1 vgp VCCD nq1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ2 nq1 VCCD nq2 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ3 nq2 VCCD nq3 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ4 nq3 VCCD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQR vgp vgp VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQB VSSA vgp OUT VCCD sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- wire loads, 0.1 fF/um of estimated route ----
CWVG      vg    VSSA  10f  ; 100 um, pass gate
CWVGP     vgp   VSSA  5f   ; 50 um, clamp gate
CWPB      pb    VSSA  5f   ; 50 um, mirror gate
.ends sar_limiter
