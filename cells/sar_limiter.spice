* ============================================================================
* sar_limiter: keeps VTEMP off the converter's thin-oxide gate
* ============================================================================
* The pass device MP has its gate VG one replica Vgs above VCCD, so OUT cannot pass VCCD while op3
* rails IN to 3.6 V. The thin bleed MQB then sinks 4 Iq, more than Irep, and holds OUT at VCCD.
* With VCCD off nothing is biased, VG falls to 0 V and the pass device cuts OUT from IN.
.subckt sar_limiter VDDA VCCD VSSA IN OUT

* ---- bias sink: four long thick NMOS, gates at VCCD ------------------------
XNB1 pb  VCCD nb1  VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; bias sink, 0.13 uA
XNB2 nb1 VCCD nb2  VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB3 nb2 VCCD nb3  VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4 nb3 VCCD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- replica and pass device, 1:2 PMOS mirror ------------------------------
XPD pb pb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; mirror diode
XPM vg pb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; Irep, twice the bias
XMR vg vg VCCD VSSA sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; replica, MP's size and body
* MP sits near its threshold at IN = 1.5 V, VCCD = 1.62 V: tens of kOhm, so 10 pF settles well
* within the 61 us sampling phase.
XMP IN vg OUT VSSA sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  ; pass device, 20/1

* ---- thin-side clamp -------------------------------------------------------
* Below VCCD the bleed falls e-fold every n Vt: 7-19 nA at IN = 1.5 V, at most 0.5 mV of pass error.
XNQ1 vgp  VCCD nq1  VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; clamp sink, 0.13 uA
XNQ2 nq1  VCCD nq2  VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ3 nq2  VCCD nq3  VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ4 nq3  VCCD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQR vgp  vgp  VCCD VCCD sky130_fd_pr__pfet_01v8      L=1  W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PMOS replica, 1/1
XMQB VSSA vgp  OUT  VCCD sky130_fd_pr__pfet_01v8      L=1  W=4    ad=1.16 as=1.16 pd=8.58 ps=8.58  ; bleed, 4 x MQR

* ---- wire loads, 0.1 fF/um of estimated route ------------------------------
CWVG  vg  VSSA 10f  ; 100 um, pass gate
CWVGP vgp VSSA 5f   ; 50 um, clamp gate
CWPB  pb  VSSA 5f   ; 50 um, mirror gate
.ends sar_limiter
