* op3: non-inverting gain stage of Siatherm, VTEMP = (1 + G) VX - G VSB + I_TRIM Rf, G = Rf/Rg = 4
* Ports: VDDA VSSA VX VSB INV OUT IB   (OUT = VTEMP, 0.1-1.5 V; trim_dac sinks I_TRIM from INV)
*
* Amplifier: the same folded-cascode PMOS-input two-stage Miller core as op2 (VX and INV sit at 0.7 V),
* with a larger class-A output (8 uA) for sar_limiter and the converter's array (10 pF through
* 1-3 kOhm while sampling, 1 pF otherwise). Loop gain crossover 135-140 kHz, PM 64-69 deg with the
* 10 pF and 71-74 deg without; the array settles to 1 mV 11-14 us after it connects (61 us allowed).
* Resistors: one res_high_po unit, W = 1.41 um, L = 141.5 um, 32.87 kOhm at tt, 27 C, each its own
* instance. Rg = 2 units (65.7 kOhm) from VSB to INV; Rf = 8 units (263.0 kOhm) from INV to OUT.
* G = 8/2 = 4 exactly as a ratio of like units: no temperature coefficient, no corner move.
* (G was 3.5 for a sense slope of 2 mV/C; the core's thick diode gives 1.75 mV/C, so G = 4 for 7 mV/C.)
* Unit mismatch 2.06 % / sqrt(1.41 x 141.5) = 0.15 %: G sigma about 0.12 %.
* The trim step is I_U x Rf: 13.3 nA x 263.0 kOhm = 3.5 mV.
* Supply current: IB 1 + bias 0.75 + tail 1.5 + load mirror 0.5 + output 8.3 = 12.1 uA at tt with what Rf
* and Rg carry out of OUT at mid code (0.5 uA of I_TRIM); at most 5 uA more at VTEMP = 1.5 V (limit 20).
* Matched devices are separate instances; bias copies (MB0, MPT, M7) are multi-finger devices of their unit.
* Junction areas: ad = as = 0.75 um x W, pd = ps = 2 (W + 0.75 um).
.subckt op3 VDDA VSSA VX VSB INV OUT IB
* ---- bias: IB sunk in a thick NMOS diode, copied into three 0.25 uA branches ----
XMB0 IB IB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=16 nf=4 ad=9 as=9 pd=28.5 ps=28.5 ; IB diode: 4 fingers of the bias unit W/L = 4/20, 0.25 uA each; IB sits at 0.82-1.02 V
XMB1 VCP IB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1 ad=3 as=3 pd=9.5 ps=9.5 ; one unit of MB0: 0.25 uA through MPB and MPC (branch A)
XMPB VPB VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=8 nf=1 ad=6 as=6 pd=17.5 ps=17.5 ; PMOS bias unit W/L = 8/16 as a diode, 0.25 uA: Vsd,sat about 0.15 V for the tail at the top of the input range
XMPC VCP VCP VPB VPB sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=7.5 as=7.5 pd=21.5 ps=21.5 ; wide diode below MPB, own n-well: VCP = VDDA - Vsg(MPB) - Vsg(MPC) leaves M5 0.8-1.0 V of Vsd
XMPS VNS VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=8 nf=1 ad=6 as=6 pd=17.5 ps=17.5 ; 0.25 uA into the sink reference MNS (branch B)
XMNSa VNS VNS MNS1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5 ; sink reference: two W/L = 2/20 in series, same unit and density as every sink device
XMNSb MNS1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XMPN VCN VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=8 nf=1 ad=6 as=6 pd=17.5 ps=17.5 ; 0.25 uA into the cascode bias MNC (branch C)
XMNCa VCN VCN MNC1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.75 as=0.75 pd=3.5 ps=3.5 ; VCN = Vgs of W/L = 1/40 in strong inversion, 1.27-1.34 V: folds sit 0.35-0.51 V
XMNCb MNC1 VCN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.75 as=0.75 pd=3.5 ps=3.5
* ---- first stage: PMOS pair (body at its source) folded into NMOS cascodes ----
XMPT TAIL VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=48 nf=6 ad=24 as=24 pd=70 ps=70 ; tail: 6 fingers of the PMOS unit = 1.5 uA
XMP1 FR VX TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=40 nf=1 ad=30 as=30 pd=81.5 ps=81.5 ; input pair W/L = 40/20: 0.75 uA each, gm/Id 10-14; 0.6 mV sigma (x 4.5 at VTEMP, removed by the trim)
XMP2 FL INV TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=40 nf=1 ad=30 as=30 pd=81.5 ps=81.5 ; matched to MP1, same n-well
XM3La1 FL VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5 ; sinks: 4 x 2 units of W/L = 2/20 (W/L = 8/40 in all, 1.0 uA), separate instances; long and narrow keeps their gm near half of the pair gm: 0.3 mV sigma
XM3La2 FL VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3La3 FL VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3La4 FL VNS M3L1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Lb1 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Lb2 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Lb3 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Lb4 M3L1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Ra1 FR VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Ra2 FR VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Ra3 FR VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Ra4 FR VNS M3R1 VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Rb1 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Rb2 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Rb3 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM3Rb4 M3R1 VNS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM4L DL VCN FL VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 ad=15 as=15 pd=41.5 ps=41.5 ; NMOS cascode, 0.25 uA, weak inversion
XM4R O1 VCN FR VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 ad=15 as=15 pd=41.5 ps=41.5
XM6L DL VCP SL VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=7.5 as=7.5 pd=21.5 ps=21.5 ; PMOS cascode of the load mirror
XM6R O1 VCP SR VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=7.5 as=7.5 pd=21.5 ps=21.5
XM5La SL DL M5L1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5 ; load mirror: W/L = 2/40 in strong inversion (gm/Id about 4.6) at 0.25 uA: 0.16 mV sigma
XM5Lb M5L1 DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM5Ra SR DL M5R1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
XM5Rb M5R1 DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2 nf=1 ad=1.5 as=1.5 pd=5.5 ps=5.5
* ---- second stage: NMOS common source, PMOS current source, Miller capacitor with zero resistor ----
XMO OUT O1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40 nf=1 ad=30 as=30 pd=81.5 ps=81.5 ; output NMOS W/L = 40/4: sinks 8 uA plus 2.6 uA from Rf at VTEMP = 0.1 V with 0.1 V across it
XM7 OUT VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=256 nf=32 ad=102 as=102 pd=297.5 ps=297.5 ; 32 fingers of the PMOS unit = 8 uA: Rf-Rg and I_TRIM take up to 5 uA at VTEMP = 1.5 V, the rest recharges the 10 pF array
XCC O1 CZ sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 ; Cc = 2 pF: loop crossover 135-140 kHz with beta = Rg/(Rf+Rg) = 0.22, far below gm(MO)/10 pF (1.3-2 MHz)
XRZ CZ OUT VSSA sky130_fd_pr__res_high_po_0p35 L=19 ; Rz about 20 kOhm: Miller zero moved to the left half plane
* ---- feedback network: 9 equal res_high_po units, body to VSSA ----
XRG1 VSB RG1 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rg unit 1 of 2: 32.87 kOhm at tt, 27 C
XRG2 RG1 INV VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rg unit 2 of 2
XRF1 INV RF1 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 1 of 8
XRF2 RF1 RF2 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 2 of 8
XRF3 RF2 RF3 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 3 of 8
XRF4 RF3 RF4 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 4 of 8
XRF5 RF4 RF5 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 5 of 8
XRF6 RF5 RF6 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 6 of 8
XRF7 RF6 RF7 VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 7 of 8
XRF8 RF7 OUT VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; Rf unit 8 of 8

* ---- wire loads, 0.1 fF/um of estimated route ----
CWFL      FL    VSSA  10f  ; 100 um, fold
CWFR      FR    VSSA  10f  ; 100 um, fold
CWO1      O1    VSSA  10f  ; 100 um, first stage out
CWTAIL    TAIL  VSSA  8f   ; 80 um, pair sources
CWINV     INV   VSSA  30f  ; 300 um along Rf and Rg
CWRF      RF4   VSSA  15f  ; 150 um, Rf string
.ends op3
