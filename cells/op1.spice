* ============================================================================
* op1: folded-cascode loop amplifier of the core
* ============================================================================
* Folded cascode with a thick-oxide NMOS input pair: the inputs sit at VREF5 (about 1.33 V), which
* an NMOS pair takes with its tail 0.30 V above VSSA at 3.0 V and -40 C. Wide-swing cascodes. Single
* stage: the dominant pole is OUT = PG, loaded by the core's mirror gates.
* OUT rises with INP - INN. In the core INP = N2 and INN = VREF5, so more current raises N2 and PG,
* and PG up cuts the current: negative feedback.
* Bias: IB takes 1 uA from the core (sourced from VDDA) into MB0. Branch currents are tail 2 uA,
* each folding source 2 uA and three bias branches 1 uA each, about 8 uA with IB.
* L 8 um on the folding sources and the NMOS mirror and L 4 um on the cascodes and the pair give the
* output resistance for 60 dB (56.8 dB with L 2-4 everywhere). W is set for moderate-to-weak
* inversion at 1 uA a unit, so that the saturation voltages stay near 0.1-0.2 V.
* Matched devices are drawn as separate units, in the order of the layout's rows. Dummies (XD...)
* close the rows' ends, with every terminal on their rail.
.subckt op1 VDDA VSSA INP INN OUT IB

* ---- bias row: reference, tail and bias sinks, gate IB ---------------------
* 1 uA a unit, the tail two units for 2 uA with Vds about 0.35 V at 1.33 V input common mode
XDN1  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMN1  PB   IB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMT1  TAIL IB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB0  IB   IB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMT2  TAIL IB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMN2  PCB  IB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XDN2  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1

* ---- input pair, ABBA ------------------------------------------------------
* 1 uA a side in two W 5 units: weak inversion for gm/I, area for matching, L 4 for drain conductance
XDN3  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1
XMIA1 FA   INP  TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1
XMIB1 FB   INN  TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1
XMIB2 FB   INN  TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1
XMIA2 FA   INP  TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1
XDN4  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1

* ---- NMOS mirror, ABBA, gates at XA ----------------------------------------
* L 8 for output resistance, two W 4 units a side
XDN5  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 nf=1
XMNA1 NA   XA   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 nf=1
XMNB1 NB   XA   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 nf=1
XMNB2 NB   XA   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 nf=1
XMNA2 NA   XA   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 nf=1
XDN6  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 nf=1

* ---- NMOS cascodes, gates at NCB -------------------------------------------
XDN7  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMNCA XA   NCB  NA   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMNCB OUT  NCB  NB   VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XDN8  VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
* weak diode, W/L 1/8 of the cascode's: NA and NB sit about 0.23 V above VSSA
XMNCD NCB  NCB  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 nf=1

* ---- PMOS sources, gate PB, ABBA between the two bias units ----------------
* units of the PB diode: two a side for 2 uA, L 8 for output resistance
XDP1  VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPBD PB   PB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPA1 FA   PB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPB1 FB   PB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPB2 FB   PB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPA2 FA   PB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
* NCB's 1 uA source
XMP3  NCB  PB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XDP2  VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1

* ---- PMOS cascodes, gates at PCB -------------------------------------------
* 1 uA each: PCB one weak-diode Vsg below VDDA leaves the sources 0.25 V Vsd
XDP3  VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XMCA  XA   PCB  FA   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XMCB  OUT  PCB  FB   VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XDP4  VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
* weak diode, W/L 1/16 of the cascode's: the folding sources keep about 0.38 V Vsd
XMPCD PCB  PCB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 nf=1
.ends op1
