* ============================================================================
* op2: unity buffer of VSENSE, two-stage Miller
* ============================================================================
* A PMOS pair with its body at the common source, folded into NMOS cascodes, takes the 0.3-1.2 V
* input range at VDDA 3.0 V. The class-A NMOS output drives op3's Rg of 65 kOhm.
* Matched devices are separate instances; bias copies are fingers of their unit.
* Junction areas: ad = as = 0.75 um x W, pd = ps = 2 (W + 0.75 um).
.subckt op2 VDDA VSSA INP INN OUT IB

* ---- bias: IB into three 0.25 uA branches ----------------------------------
XMB0  IB   IB  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=16 nf=4 ad=9    as=9    pd=28.5 ps=28.5  ; IB diode, 4 x 0.25 uA
XMB1  VCP  IB  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4  nf=1 ad=3    as=3    pd=9.5  ps=9.5   ; branch A, one unit
XMPB  VPB  VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=8  nf=1 ad=6    as=6    pd=17.5 ps=17.5  ; PMOS bias unit
XMPC  VCP  VCP VPB  VPB  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=10 nf=1 ad=7.5  as=7.5  pd=21.5 ps=21.5  ; VCP diode, own n-well
XMPS  VNS  VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=8  nf=1 ad=6    as=6    pd=17.5 ps=17.5  ; branch B
XMNSa VNS  VNS MNS1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5  as=1.5  pd=5.5  ps=5.5   ; sink reference, sink unit
XMNSb MNS1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5  as=1.5  pd=5.5  ps=5.5
XMPN  VCN  VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=8  nf=1 ad=6    as=6    pd=17.5 ps=17.5  ; branch C
XMNCa VCN  VCN MNC1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1  nf=1 ad=0.75 as=0.75 pd=3.5  ps=3.5   ; VCN 1.27-1.34 V
XMNCb MNC1 VCN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1  nf=1 ad=0.75 as=0.75 pd=3.5  ps=3.5

* ---- first stage: PMOS pair folded into NMOS cascodes ----------------------
XMPT   TAIL VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=48 nf=6 ad=24  as=24  pd=70    ps=70     ; tail, 6 units, 1.5 uA
XMP1   FR   INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=80 nf=1 ad=60  as=60  pd=161.5 ps=161.5  ; pair, weak inversion
XMP2   FL   INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=80 nf=1 ad=60  as=60  pd=161.5 ps=161.5  ; matched to MP1
XM3La1 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5    ; sinks, 8/40 a side
XM3La2 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3La3 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3La4 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Lb1 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Lb2 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Lb3 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Lb4 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Ra1 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Ra2 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Ra3 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Ra4 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Rb1 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Rb2 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Rb3 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM3Rb4 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM4L   DL   VCN FL   VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4  W=20 nf=1 ad=15  as=15  pd=41.5  ps=41.5   ; NMOS cascodes, 0.25 uA
XM4R   O1   VCN FR   VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4  W=20 nf=1 ad=15  as=15  pd=41.5  ps=41.5
XM6L   DL   VCP SL   VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4  W=10 nf=1 ad=7.5 as=7.5 pd=21.5  ps=21.5   ; load cascodes
XM6R   O1   VCP SR   VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4  W=10 nf=1 ad=7.5 as=7.5 pd=21.5  ps=21.5
XM5La  SL   DL  M5L1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5    ; load mirror, strong inversion
XM5Lb  M5L1 DL  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM5Ra  SR   DL  M5R1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5
XM5Rb  M5R1 DL  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5   ps=5.5

* ---- second stage: NMOS common source with Miller compensation -------------
* XM7 sources op3's load current, up to 4.8 uA when op3 rails low at VSB = 1.2 V.
XMO OUT O1  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4  W=40  nf=1  ad=30 as=30 pd=81.5 ps=81.5  ; output, 5.7 uA
XM7 OUT VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=176 nf=22 ad=72 as=72 pd=210  ps=210   ; 22 units, 5.5 uA
XCC O1 CZ sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85                                             ; Cc 5 pF, crossover 300 kHz
XRZ CZ OUT VSSA sky130_fd_pr__res_high_po_0p35 L=29                                              ; Rz 30 kOhm, zero in LHP

* ---- wire loads, 0.1 fF/um of estimated route ------------------------------
CWFL   FL   VSSA 10f  ; 100 um, fold
CWFR   FR   VSSA 10f  ; 100 um, fold
CWO1   O1   VSSA 10f  ; 100 um, first stage out
CWTAIL TAIL VSSA 8f   ; 80 um, pair sources
.ends op2
