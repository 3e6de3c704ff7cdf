* ============================================================================
* ztc_core: double-ZTC core of Siatherm, with its start-up
* ============================================================================
* M1 (thick nfet_g5v0d10v5 diode) gives VREF5, M2 (thin nfet_01v8 diode) gives VREF18; op1 (outside)
* forces N2 = VREF18 + I R equal to VREF5 by driving PG, so I = (VREF5 - VREF18) / R, about 3.8 uA
* at tt. M1, M2 and R were chosen together in the ZTC sweep ("ZTC sweep of the Siatherm core",
* section 3): VREF5's box drift at most 200 ppm/C at every corner (59 at tt), and the loop current's
* bow, which enters VSENSE, as small as the sizes allow. Ms (thick diode, weak inversion) at I/4
* gives VSENSE, falling about 1.75 mV/C. Every device is thick-oxide except M2, whose terminals stay
* near 0.8 V.
* The devices follow the layout's units: matched units are separate instances, dummies (XD...)
* close the rows with every terminal on their rail, and R and the capacitor are equal units.
.subckt ztc_core VDDA VSSA PG N2 VREF5 VREF18 VSENSE IBOUT IB1 IB2 IB3 ITR RS0 RS1 RS2 RS0B RS1B RS2B

* ---- M1 row: four units about the PCAS-bias copy -----------------------------
* W 0.6 L 8, the sweep's choice: VREF5 about 1.33 V at tt
XDN1   VSSA   VSSA   VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=8 nf=1
XM1A   VREF5  VREF5  VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=8 nf=1
XM1B   VREF5  VREF5  VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=8 nf=1
* PCAS bias: an M1 copy (gate VREF5) sinks I/4 from the PCAS diode
XNCS   PCAS   VREF5  VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=8 nf=1
XM1C   VREF5  VREF5  VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=8 nf=1
XM1D   VREF5  VREF5  VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=8 nf=1
XDN2   VSSA   VSSA   VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=8 nf=1

* ---- M2: four thin units ----------------------------------------------------
* W 1.0 L 8: 0.5 square at 3.8 uA, below its ZTC density (12 uA a square), so VREF18 (about
* 0.81 V) falls with temperature and VREF5 - VREF18 rises with R, keeping I flat
XDN3   VSSA   VSSA   VSSA   VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=8 nf=1
XM2A   VREF18 VREF18 VSSA   VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=8 nf=1
XM2B   VREF18 VREF18 VSSA   VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=8 nf=1
XM2C   VREF18 VREF18 VSSA   VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=8 nf=1
XM2D   VREF18 VREF18 VSSA   VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=8 nf=1
XDN4   VSSA   VSSA   VSSA   VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=8 nf=1

* ---- R: 28 equal res_high_po 0.35 um units ---------------------------------
* Unit L 4.47 um, 5.40 kOhm with heads. 21 units main part, then the switched segments of four,
* two and one units at the M2 end: R = R0 (1 + 0.04 (RSEL - 4)) with R0 = 25 units (135 kOhm).
* A segment is in when its RSEL bit is 1; its switch (gate RSxB) shorts it when the bit is 0.
XRD1   VSSA   VSSA   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM1   N2     RM1    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM2   RM1    RM2    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM3   RM2    RM3    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM4   RM3    RM4    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM5   RM4    RM5    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM6   RM5    RM6    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM7   RM6    RM7    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM8   RM7    RM8    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM9   RM8    RM9    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM10  RM9    RM10   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM11  RM10   RM11   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM12  RM11   RM12   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM13  RM12   RM13   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM14  RM13   RM14   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM15  RM14   RM15   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM16  RM15   RM16   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM17  RM16   RM17   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM18  RM17   RM18   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM19  RM18   RM19   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM20  RM19   RM20   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRM21  RM20   S2     VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRS2A  S2     S2A    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRS2B  S2A    S2B    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRS2C  S2B    S2C    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRS2D  S2C    S1     VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRS1A  S1     S1A    VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRS1B  S1A    S0     VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRS0A  S0     VREF18 VSSA sky130_fd_pr__res_high_po_0p35 L=4.47
XRD2   VSSA   VSSA   VSSA sky130_fd_pr__res_high_po_0p35 L=4.47

* ---- RSEL switches ----------------------------------------------------------
* Thick NMOS, gate at VDDA when on; the segments sit near 0.85 V, so Vgs is about 2.1 V at 3.0 V.
* W/L 120 in six fingers, for Ron well under 0.1 % of R at ss, -40 C, 3.0 V (a hand estimate)
XSW2   S2     RS2B   S1     VSSA sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 ad=17.4 as=20.3 pd=69 ps=81
XSW1   S1     RS1B   S0     VSSA sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 ad=17.4 as=20.3 pd=69 ps=81
XSW0   S0     RS0B   VREF18 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=6 ad=17.4 as=20.3 pd=69 ps=81

* ---- PMOS mirror: units W 8 L 4 with cascodes at PCAS ------------------------
* A unit carries I/4 = 0.95 uA at Vsg about 1.25 V (-40 C), Vdsat 0.13-0.2 V; each cascode is the
* same unit. Row order: IBOUT, IB1, IB2 copies, then 1 2 1 2 S 2 1 2 1 (M1, R-M2, Ms branches)
* on one centroid between dummies, then the IB3 copy and the trim reference.
XPO    CO     PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQO    IBOUT  PCAS   CO     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XPB1   CB1    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQB1   IB1    PCAS   CB1    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XPB2   CB2    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQB2   IB2    PCAS   CB2    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XDP1   VDDA   VDDA   VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XDQ1   VDDA   VDDA   VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP1A   C1A    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ1A   VREF5  PCAS   C1A    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP2A   C2A    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ2A   N2     PCAS   C2A    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP1B   C1B    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ1B   VREF5  PCAS   C1B    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP2B   C2B    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ2B   N2     PCAS   C2B    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XPS    CS     PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQS    VSENSE PCAS   CS     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP2C   C2C    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ2C   N2     PCAS   C2C    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP1C   C1C    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ1C   VREF5  PCAS   C1C    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP2D   C2D    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ2D   N2     PCAS   C2D    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XP1D   C1D    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQ1D   VREF5  PCAS   C1D    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XDP2   VDDA   VDDA   VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XDQ2   VDDA   VDDA   VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XPB3   CB3    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQB3   IB3    PCAS   CB3    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
* Trim reference: one unit's W in four series units (L 16 in all), about 0.22 uA. All in the
* unit's model bin: a W 1.79 copy sat in another bin and gave 1.5 times its W ratio (trim step
* 5.2 mV, not 3.5). trim_dac divides ITR by 16: I_U = 13.7 nA, so a step I_U Rf is 3.6 mV
* (0.5 C of 7 mV/C) and follows (VREF5 - VREF18) Rf/R.
XPT1   CT1    PG     VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XPT2   CT2    PG     CT1    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XPT3   CT3    PG     CT2    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XPT4   CT     PG     CT3    VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XQT    ITR    PCAS   CT     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
* Cascode bias: a weak PMOS diode, 1/8 unit, Vsg about 0.25 V above the unit's, so the mirror
* units keep 0.25-0.35 V Vsd
XPCD   PCAS   PCAS   VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1

* ---- Ms: four units W 40 L 4 (160 squares) at I/4 ---------------------------
* Deep weak inversion, about -1.75 mV/C. At a fixed current its endpoint nonlinearity is 0.4 C,
* and the loop current's bow adds to it (ZTC sweep, section 3: 1.1-1.3 C). Body at VSSA.
XDN5   VSSA   VSSA   VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=1
XMSA   VSENSE VSENSE VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=1
XMSB   VSENSE VSENSE VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=1
XMSC   VSENSE VSENSE VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=1
XMSD   VSENSE VSENSE VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=1
XDN6   VSSA   VSSA   VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=1

* ---- loop compensation: 10 pF MIM from PG to VDDA ---------------------------
* PG's own load is about 1.5 pF of mirror gates and op1 has about 25 uS, which put the loop's unity
* gain near 9 MHz, beside the N2 and VREF5 poles (30 deg margin, op1_loop at tt). Eight 25 x 25 um
* units, top plate at PG: PG moves with VDDA, so the supply sees no step at PG, and the bottom
* plate's load to substrate stays on VDDA.
XCC1   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCC2   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCC3   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCC4   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCC5   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCC6   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCC7   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
XCC8   PG     VDDA   sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1

* ---- start-up ---------------------------------------------------------------
* While the core is dead VREF5 = 0, MSUP pulls SU up, and MSU and MSU2 sink a few uA from PG and
* PCAS, so the mirrors and their cascodes turn on. Once VREF5 passes about 0.8 V, MSUD holds SU at
* VSSA and MSU is off. MSUP: ten 0.42/20 PMOS in series (L 200 um) with gate at VREF5, for the
* current it leaves while alive (Vsg = VDDA - VREF5): six in series gave 93 nA at ff_hot, 3.6 V
* (startup sim), ten about 0.6 of that. MSU: 0.42/8, a few uA, so the surge stays small.
XSUP1  U1     VREF5  VDDA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP2  U2     VREF5  U1     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP3  U3     VREF5  U2     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP4  U4     VREF5  U3     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP5  U5     VREF5  U4     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP6  U6     VREF5  U5     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP7  U7     VREF5  U6     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP8  U8     VREF5  U7     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP9  U9     VREF5  U8     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUP10 SU     VREF5  U9     VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XSUD   SU     VREF5  VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1
XSU    PG     SU     VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 nf=1
* PCAS's diode takes its current from an M1 copy, so a dead core also holds the cascodes off
* (PCAS 0.3 V below VDDA, startup sim at tt): MSU2 pulls PCAS down with PG.
XSU2   PCAS   SU     VSSA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 nf=1
.ends ztc_core
