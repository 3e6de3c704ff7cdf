* trim_dac: op3's output offset trim (Siatherm architecture plan, Blocks 6).
* Six binary current sinks of a unit I_U = ITR/16 (about 13.7 nA), each bit its own 2^k unit
* instances, steered by TRIM into OUT (op3's Rf-Rg node, about 0.7 V) or into DUMP, so the load on
* the core never changes. VTEMP rises by TRIM x I_U x Rf: with I_U a fixed fraction of
* I = (VREF5 - VREF18)/R, a step is (VREF5 - VREF18) Rf / (k R), a ratio of like resistors times a
* ZTC voltage difference, about 3.35 mV = 0.5 C of the nominal slope. Mid code 32 is the untrimmed
* output; DUMP goes to VDDA.
* Units: thick nfet W 2 L 8 (16 um^2 for matching), deep weak inversion at 13.7 nA, Vds > 0.15 V
* needed, OUT gives 0.7 V. Switches: minimum thick NMOS; they carry nA, so Ron does not matter;
* junction areas given, since OUT collects their leakage at 125 C.
* Tx / TxB: TRIM bit x and its inverse at VDDA levels, from lvlshift.
.subckt trim_dac VDDA VSSA ITR T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B OUT DUMP
* reference: ITR (about 0.22 uA, from the core) into 16 units
XMR0 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR1 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR2 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR3 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR4 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR5 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR6 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR7 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR8 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR9 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR10 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR11 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR12 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR13 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR14 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMR15 ITR ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
* bit 0: 1 unit
XMU0_0 D0 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO0 OUT T0 D0 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD0 DUMP T0B D0 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 1: 2 units
XMU1_0 D1 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU1_1 D1 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO1 OUT T1 D1 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD1 DUMP T1B D1 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 2: 4 units
XMU2_0 D2 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU2_1 D2 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU2_2 D2 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU2_3 D2 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO2 OUT T2 D2 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD2 DUMP T2B D2 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 3: 8 units
XMU3_0 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_1 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_2 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_3 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_4 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_5 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_6 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU3_7 D3 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO3 OUT T3 D3 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD3 DUMP T3B D3 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 4: 16 units
XMU4_0 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_1 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_2 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_3 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_4 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_5 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_6 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_7 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_8 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_9 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_10 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_11 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_12 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_13 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_14 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU4_15 D4 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO4 OUT T4 D4 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD4 DUMP T4B D4 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* bit 5: 32 units
XMU5_0 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_1 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_2 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_3 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_4 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_5 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_6 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_7 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_8 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_9 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_10 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_11 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_12 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_13 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_14 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_15 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_16 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_17 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_18 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_19 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_20 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_21 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_22 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_23 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_24 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_25 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_26 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_27 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_28 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_29 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_30 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XMU5_31 D5 ITR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
XSO5 OUT T5 D5 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSD5 DUMP T5B D5 VSSA sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends trim_dac
