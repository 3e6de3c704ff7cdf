* ============================================================================
* trim_dac: op3's six-bit output offset trim
* ============================================================================
* TRIM sinks TRIM x I_U from OUT, op3's Rf-Rg node, and the rest of 63 I_U into DUMP, so the load
* on the reference never changes. VTEMP rises by TRIM x I_U x Rf. The unit I_U comes from VX across
* RT, sixteen units of op3's own resistor, so a step is VX x Rf / (16 x 6 x 16 x RT unit)
* = VX x 8 / 1536 = 3.45 mV at VX = 0.6625 V: a ZTC voltage times a ratio of like resistors and
* like transistors, flat over temperature. Mid code 32 is the untrimmed output.
.subckt trim_dac VDDA VSSA ITR VX T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B OUT DUMP

* ---- voltage to current: VX across RT -------------------------------------
* PMOS pair, since VX (0.66 V) is below an NMOS pair's headroom. Its tail is ITR, 0.22 uA sourced
* by the core's cascoded mirror; the pair's sources sit near 1.7-1.9 V.
XPA       VGA   VX    ITR   ITR  sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 nf=1 ; pair, 0.11 uA each
XPB       VG    VR    ITR   ITR  sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 nf=1
XNA       VGA   VGA   VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ; mirror load
XNB       VG    VGA   VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
* Dominant pole at VG: the pair's 3 uS into about 1 pF puts the loop's crossover near 0.5 MHz, a
* decade below the follower's source pole (its 37 uS into RT's 0.3 pF).
XCG       VSSA  VG    VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 nf=1 ; MOS capacitor, about 1 pF
XNF       VD    VG    VR    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ; follower, 1.26 uA
* RT: sixteen units of op3's Rf unit, 526 kOhm at tt, 27 C; I_T = VX / RT = 1.26 uA
XRT1      VR    RT1   VSSA sky130_fd_pr__res_high_po_1p41 L=141.5 ; unit of op3's Rf and Rg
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
XRT16     RT15  VSSA  VSSA sky130_fd_pr__res_high_po_1p41 L=141.5

* ---- down by six: PMOS diode of six units, one unit out ---------------------
* L 16 keeps the copy's ratio within 0.3 % over its 1 V of drain swing between 3.0 and 3.6 V.
XPD0      VD    VD    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1 ; 0.21 uA a unit
XPD1      VD    VD    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPD2      VD    VD    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPD3      VD    VD    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPD4      VD    VD    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPD5      VD    VD    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1
XPO       IREF  VD    VDDA  VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1 ; copy, I_T / 6

* ---- reference: I_T / 6 into sixteen units ----------------------------------
* Units W 2 L 8 (16 um2 for matching), deep weak inversion at 13.1 nA.
XMR0      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR1      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR2      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR3      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR4      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR5      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR6      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR7      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR8      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR9      IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR10     IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR11     IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR12     IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR13     IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR14     IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR15     IREF  IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1

* ---- binary sinks, steered by TRIM ------------------------------------------
* Switches are minimum thick NMOS: they carry nA, so Ron does not matter. Junction areas given,
* since OUT collects their leakage at 125 C.
* bit 0: 1 unit
XMU0_0    D0    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO0      OUT   T0    D0    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD0      DUMP  T0B    D0    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 1: 2 units
XMU1_0    D1    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU1_1    D1    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO1      OUT   T1    D1    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD1      DUMP  T1B    D1    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 2: 4 units
XMU2_0    D2    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU2_1    D2    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU2_2    D2    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU2_3    D2    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO2      OUT   T2    D2    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD2      DUMP  T2B    D2    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 3: 8 units
XMU3_0    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_1    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_2    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_3    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_4    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_5    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_6    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_7    D3    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO3      OUT   T3    D3    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD3      DUMP  T3B    D3    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 4: 16 units
XMU4_0    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_1    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_2    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_3    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_4    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_5    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_6    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_7    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_8    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_9    D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_10   D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_11   D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_12   D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_13   D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_14   D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_15   D4    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO4      OUT   T4    D4    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD4      DUMP  T4B    D4    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 5: 32 units
XMU5_0    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_1    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_2    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_3    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_4    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_5    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_6    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_7    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_8    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_9    D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_10   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_11   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_12   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_13   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_14   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_15   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_16   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_17   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_18   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_19   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_20   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_21   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_22   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_23   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_24   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_25   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_26   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_27   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_28   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_29   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_30   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_31   D5    IREF  VSSA  VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO5      OUT   T5    D5    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD5      DUMP  T5B    D5    VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ---- wire loads, 0.1 fF/um ---------------------------------------------------
CWOUT     OUT   VSSA  30f ; 300 um to op3
CWVX      VX    VSSA  20f ; 200 um to vref_div
CWITR     ITR   VSSA  30f ; 300 um from the core
CWREF     IREF  VSSA  15f ; 150 um over the unit array
.ends trim_dac
