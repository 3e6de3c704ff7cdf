* ============================================================================
* trim_dac: op3's six-bit output offset trim
* ============================================================================
* TRIM sinks TRIM x I_U from OUT, op3's Rf-Rg node, and the rest of 63 I_U into DUMP, so the load
* on the reference never changes; VTEMP rises by TRIM x I_U x Rf. I_U comes from VH across RT, thirty
* units of op3's own Rf unit: a step is VH x Rf / (RT x 6 x 16) = 1.25 V x 8 / 2880 = 3.47 mV, a
* ZTC voltage times ratios of like resistors and like transistors, flat over temperature.
* Mid code 32 is the untrimmed output.

* ---- one sink unit: four W 2 L 16 in series ---------------------------------
* W/L 2/64 in all at 13 nA: moderate inversion and 64 um2, so the units' ratio barely moves with
* temperature (a weak-inversion unit's mismatch grows as 1/T).
.subckt trim_dac_unit D G S B
XM1   D   G  n1  B  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   n1  G  n2  B  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 nf=1
XM3   n2  G  n3  B  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 nf=1
XM4   n3  G  S   B  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends trim_dac_unit

.subckt trim_dac VDDA VSSA ITR VH T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B OUT DUMP

* ---- amplifier: NMOS pair on VH, PMOS mirror load ---------------------------
* Tail: ITR, 0.22 uA from the core, into a diode and its copy. The pair's tail sits 0.25-0.4 V
* above VSSA; the output VG sits a PMOS Vsg below VDDA, well inside the mirror's swing.
XNR       ITR   ITR   VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ; tail reference
XNT       TAIL  ITR   VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ; tail, 0.22 uA
XNA       VGA   VR    TAIL  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ; pair, VR side
XNB       VG    VH    TAIL  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ; pair, VH side
XPA       VGA   VGA   VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ; mirror load
XPB       VG    VGA   VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1

* ---- pass devices: six units into RT, one unit out --------------------------
* VR rising raises VG and cuts the pass current: negative feedback. The copy shares gate and
* source with the pass units, so VDDA moves both alike.

XPP0      VR    VG    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1 ; 0.2 uA a unit
XPP1      VR    VG    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPP2      VR    VG    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPP3      VR    VG    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPP4      VR    VG    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPP5      VR    VG    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPO       IREF  VG    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1 ; copy, I_T / 6
* Miller capacitor across the pass units: the pair's 3 uS over 2 pF puts the crossover near
* 0.25 MHz, far below the pass stage's output pole (its 35 uS into VR's 0.6 pF, 9 MHz).
XCM       VG    VR    sky130_fd_pr__cap_mim_m3_1 W=31 L=31 ; about 2 pF

* ---- RT: thirty units of op3's Rf unit, 986 kOhm at tt, 27 C -----------------
* I_T = VH / RT = 1.27 uA.
XRT1      VR    RT1   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT2      RT1   RT2   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT3      RT2   RT3   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT4      RT3   RT4   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT5      RT4   RT5   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT6      RT5   RT6   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT7      RT6   RT7   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT8      RT7   RT8   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT9      RT8   RT9   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT10     RT9   RT10  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT11     RT10  RT11  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT12     RT11  RT12  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT13     RT12  RT13  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT14     RT13  RT14  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT15     RT14  RT15  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT16     RT15  RT16  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT17     RT16  RT17  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT18     RT17  RT18  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT19     RT18  RT19  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT20     RT19  RT20  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT21     RT20  RT21  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT22     RT21  RT22  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT23     RT22  RT23  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT24     RT23  RT24  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT25     RT24  RT25  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT26     RT25  RT26  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT27     RT26  RT27  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT28     RT27  RT28  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT29     RT28  RT29  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5
XRT30     RT29  VSSA  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5

* ---- reference: I_T / 6 into sixteen units -----------------------------------
XMR0      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR1      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR2      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR3      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR4      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR5      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR6      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR7      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR8      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR9      IREF  IREF  VSSA  VSSA trim_dac_unit
XMR10     IREF  IREF  VSSA  VSSA trim_dac_unit
XMR11     IREF  IREF  VSSA  VSSA trim_dac_unit
XMR12     IREF  IREF  VSSA  VSSA trim_dac_unit
XMR13     IREF  IREF  VSSA  VSSA trim_dac_unit
XMR14     IREF  IREF  VSSA  VSSA trim_dac_unit
XMR15     IREF  IREF  VSSA  VSSA trim_dac_unit

* ---- binary sinks, steered by TRIM ------------------------------------------
* Switches carry nA, so minimum thick NMOS; junction areas given, since OUT collects their
* leakage at 125 C.
* bit 0: 1 unit
XMU0_0    D0    IREF  VSSA  VSSA trim_dac_unit
XSO0      OUT   T0    D0    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD0      DUMP  T0B    D0    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 1: 2 units
XMU1_0    D1    IREF  VSSA  VSSA trim_dac_unit
XMU1_1    D1    IREF  VSSA  VSSA trim_dac_unit
XSO1      OUT   T1    D1    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD1      DUMP  T1B    D1    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 2: 4 units
XMU2_0    D2    IREF  VSSA  VSSA trim_dac_unit
XMU2_1    D2    IREF  VSSA  VSSA trim_dac_unit
XMU2_2    D2    IREF  VSSA  VSSA trim_dac_unit
XMU2_3    D2    IREF  VSSA  VSSA trim_dac_unit
XSO2      OUT   T2    D2    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD2      DUMP  T2B    D2    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 3: 8 units
XMU3_0    D3    IREF  VSSA  VSSA trim_dac_unit
XMU3_1    D3    IREF  VSSA  VSSA trim_dac_unit
XMU3_2    D3    IREF  VSSA  VSSA trim_dac_unit
XMU3_3    D3    IREF  VSSA  VSSA trim_dac_unit
XMU3_4    D3    IREF  VSSA  VSSA trim_dac_unit
XMU3_5    D3    IREF  VSSA  VSSA trim_dac_unit
XMU3_6    D3    IREF  VSSA  VSSA trim_dac_unit
XMU3_7    D3    IREF  VSSA  VSSA trim_dac_unit
XSO3      OUT   T3    D3    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD3      DUMP  T3B    D3    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 4: 16 units
XMU4_0    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_1    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_2    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_3    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_4    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_5    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_6    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_7    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_8    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_9    D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_10   D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_11   D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_12   D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_13   D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_14   D4    IREF  VSSA  VSSA trim_dac_unit
XMU4_15   D4    IREF  VSSA  VSSA trim_dac_unit
XSO4      OUT   T4    D4    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD4      DUMP  T4B    D4    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 5: 32 units
XMU5_0    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_1    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_2    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_3    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_4    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_5    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_6    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_7    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_8    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_9    D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_10   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_11   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_12   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_13   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_14   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_15   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_16   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_17   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_18   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_19   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_20   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_21   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_22   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_23   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_24   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_25   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_26   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_27   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_28   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_29   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_30   D5    IREF  VSSA  VSSA trim_dac_unit
XMU5_31   D5    IREF  VSSA  VSSA trim_dac_unit
XSO5      OUT   T5    D5    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD5      DUMP  T5B    D5    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ---- wire loads inside the block, 0.1 fF/um ----------------------------------
CWREF     IREF  VSSA  15f ; 150 um over the unit array
CWVG      VG    VSSA  5f  ; 50 um, pass gates
.ends trim_dac
