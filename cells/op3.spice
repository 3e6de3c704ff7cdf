* ============================================================================
* op3: gain stage of VTEMP, G = Rf/Rg = 4
* ============================================================================
* VTEMP = (1 + G) VX - G VSB + I_TRIM Rf. op2's folded-cascode core with a larger class-A output,
* 8 uA, for sar_limiter and the converter's 10 pF array.
* Rg and Rf are 2 and 8 like units of res_high_po, so G holds over temperature and corner.
* G = 4 turns the sense diode's 1.75 mV/C into 7 mV/C.
* Matched devices are separate instances; bias copies are fingers of their unit.
* Junction areas: ad = as = 0.75 um x W, pd = ps = 2 (W + 0.75 um).
.subckt op3 VDDA VSSA VX VSB INV OUT IB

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
XMPT   TAIL VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=48 nf=6 ad=24  as=24  pd=70   ps=70    ; tail, 6 units, 1.5 uA
XMP1   FR   VX  TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=40 nf=1 ad=30  as=30  pd=81.5 ps=81.5  ; pair, 0.6 mV sigma
XMP2   FL   INV TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=40 nf=1 ad=30  as=30  pd=81.5 ps=81.5  ; matched to MP1
XM3La1 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5   ; sinks, 8/40 a side
XM3La2 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3La3 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3La4 FL   VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Lb1 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Lb2 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Lb3 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Lb4 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Ra1 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Ra2 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Ra3 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Ra4 FR   VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Rb1 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Rb2 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Rb3 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM3Rb4 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM4L   DL   VCN FL   VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4  W=20 nf=1 ad=15  as=15  pd=41.5 ps=41.5  ; NMOS cascodes, 0.25 uA
XM4R   O1   VCN FR   VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4  W=20 nf=1 ad=15  as=15  pd=41.5 ps=41.5
XM6L   DL   VCP SL   VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4  W=10 nf=1 ad=7.5 as=7.5 pd=21.5 ps=21.5  ; load cascodes
XM6R   O1   VCP SR   VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4  W=10 nf=1 ad=7.5 as=7.5 pd=21.5 ps=21.5
XM5La  SL   DL  M5L1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5   ; load mirror, strong inversion
XM5Lb  M5L1 DL  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM5Ra  SR   DL  M5R1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5
XM5Rb  M5R1 DL  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2  nf=1 ad=1.5 as=1.5 pd=5.5  ps=5.5

* ---- second stage: NMOS common source with Miller compensation -------------
* XM7 carries Rf-Rg and I_TRIM, up to 5 uA at VTEMP = 1.5 V; the rest recharges the array.
XMO OUT O1  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4  W=40  nf=1  ad=30  as=30  pd=81.5  ps=81.5   ; output, up to 10.6 uA
XM7 OUT VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=256 nf=32 ad=102 as=102 pd=297.5 ps=297.5  ; 32 units, 8 uA
XCC O1 CZ sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47                                                 ; Cc 2 pF, crossover 135 kHz
XRZ CZ OUT VSSA sky130_fd_pr__res_high_po_0p35 L=19                                                  ; Rz 20 kOhm, zero in LHP

* ---- feedback network: equal res_high_po units, body to VSSA ---------------
XRG1 VSB RG1 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rg 1 of 2, 32.87 kOhm
XRG2 RG1 INV VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rg 2 of 2
XRF1 INV RF1 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 1 of 8
XRF2 RF1 RF2 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 2 of 8
XRF3 RF2 RF3 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 3 of 8
XRF4 RF3 RF4 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 4 of 8
XRF5 RF4 RF5 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 5 of 8
XRF6 RF5 RF6 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 6 of 8
XRF7 RF6 RF7 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 7 of 8
XRF8 RF7 OUT VSSA sky130_fd_pr__res_high_po_1p41 L=141.5  ; Rf 8 of 8

* ---- wire loads, 0.1 fF/um of estimated route ------------------------------
CWFL   FL   VSSA 10f  ; 100 um, fold
CWFR   FR   VSSA 10f  ; 100 um, fold
CWO1   O1   VSSA 10f  ; 100 um, first stage out
CWTAIL TAIL VSSA 8f   ; 80 um, pair sources
CWINV  INV  VSSA 30f  ; 300 um along Rf and Rg
CWRF   RF4  VSSA 15f  ; 150 um, Rf string
.ends op3
