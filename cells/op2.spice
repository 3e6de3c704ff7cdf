* op2: unity buffer of VSENSE for Siatherm (two-stage Miller op amp, thick oxide)
* Ports: VDDA VSSA INP INN OUT IB   (INN is tied to OUT in the level above; OUT = VSB)
*
* Every device is g5v0d10v5 (VDDA 3.0-3.6 V). Input range 0.3-1.2 V and below: PMOS pair, body at its
* common source, folded into NMOS cascodes whose folds sit 0.35-0.51 V above VSSA, so the pair keeps
* 0.5 V of Vsd at VIN = 0.3 V and 125 C, and the tail keeps 0.5 V at VIN = 1.2 V, 3.0 V, -40 C.
* The folded cascode gives the gain (first stage above 70 dB); the class-A NMOS output stage adds
* gm x 65 kOhm of op3's Rg. Bias: 1 uA sourced into IB by the core, sunk in MB0 and copied into three
* 0.25 uA branches (A: MPB/MPC give VPB and VCP; B: MNS gives the sink gate VNS; C: MNC gives VCN).
* Supply current: IB 1 + bias 0.75 + tail 1.5 + load mirror 0.5 + output 5.7 = 9.5 uA at tt (limit 10).
* Offset sigma (Avt 12 mV.um PMOS, 8.2 mV.um NMOS): pair 0.42, sinks 0.30, load 0.16: about 0.55 mV
* by hand, 0.50 mV over 20 seeds at tt and 0.51 mV at ss_cold.
* Matched devices are separate instances; bias copies (MB0, MPT, M7) are multi-finger devices of their unit.
* Junction areas: ad = as = 0.75 um x W, pd = ps = 2 (W + 0.75 um).
.subckt op2 VDDA VSSA INP INN OUT IB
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
XMP1 FR INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=80 nf=1 ad=60 as=60 pd=161.5 ps=161.5 ; input pair W/L = 80/20: 0.75 uA each, gm/Id 12-17 (weak inversion); Avt 12 mV.um gives 0.42 mV sigma for the pair
XMP2 FL INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=20 W=80 nf=1 ad=60 as=60 pd=161.5 ps=161.5 ; matched to MP1, same n-well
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
XMO OUT O1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40 nf=1 ad=30 as=30 pd=81.5 ps=81.5 ; output NMOS W/L = 40/4, 5.7 uA near weak inversion: gm 65-100 uS into the 65 kOhm load
XM7 OUT VPB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=16 W=176 nf=22 ad=72 as=72 pd=210 ps=210 ; 22 fingers of the PMOS unit = 5.5 uA: sources the load current (<= 4.8 uA when op3 rails low at VSB = 1.2 V)
XCC O1 CZ sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 ; Cc = 5 pF: loop crossover 270-310 kHz, below the fold and mirror poles (2-3 MHz); PM 65-75 deg, GM above 18 dB
XRZ CZ OUT VSSA sky130_fd_pr__res_high_po_0p35 L=29 ; Rz about 30 kOhm (above 1/gm of MO): Miller zero in the left half plane; more Rz buys phase but costs gain margin

* ---- wire loads, 0.1 fF/um of estimated route ----
CWFL      FL    VSSA  10f  ; 100 um, fold
CWFR      FR    VSSA  10f  ; 100 um, fold
CWO1      O1    VSSA  10f  ; 100 um, first stage out
CWTAIL    TAIL  VSSA  8f   ; 80 um, pair sources
.ends op2
