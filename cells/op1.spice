* op1: the core's loop amplifier (Siatherm architecture plan, Blocks 2).
* Folded cascode, thick-oxide NMOS input pair: the inputs sit at VREF5 (1.35-1.45 V), which an NMOS
* pair takes with its tail 0.4 V above VSSA at 3.0 V and -40 C (design review R9). Wide-swing
* cascodes. Single stage: the dominant pole is OUT = PG, loaded by the core's mirror gates.
* OUT rises with INP - INN; in the core INP = N2 and INN = VREF5, so more current raises N2 and PG,
* and PG up cuts the current: negative feedback.
* Bias: IB takes 1 uA from the core (sourced from VDDA) into MB0. Branch currents: tail 2 uA, each
* folding source 2 uA, three bias branches 1 uA each: about 8 uA with IB.
* Sizes: L 8 um on the folding sources and the NMOS mirror and L 4 um on the cascodes and the pair
* give the output resistance for 60 dB (56.8 dB with L 2-4 everywhere, 75 dB now, op1_loop at tt;
* the cascode bias diodes were made weaker when the longer devices left 0.13 V of headroom); W set for
* moderate-to-weak inversion at 1 uA a unit so that the saturation voltages stay near 0.1-0.2 V.
.subckt op1 VDDA VSSA INP INN OUT IB
* --- NMOS bias reference: IB into a diode, 1 uA
XMB0 IB IB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
* tail: two units of the reference, 2 uA; Vds about 0.4 V at 1.35 V input common mode
XMT1 TAIL IB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMT2 TAIL IB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
* input pair: 1 uA each, wide for weak inversion (gm/I near its best) and matching (offset moves I);
* L 4 for its drain conductance at the folding nodes
XMIA FA INP TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1
XMIB FB INN TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1
* --- PMOS folding sources, 2 uA each (two units of the PB diode each)
XMPA1 FA PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPA2 FA PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPB1 FB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMPB2 FB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
* PMOS cascodes: 1 uA each; gate PCB one weak-diode Vsg below VDDA leaves the sources 0.25 V Vsd
XMCA XA PCB FA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
XMCB OUT PCB FB VDDA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1
* --- NMOS wide-swing cascode mirror load: bottom gates at XA, cascode gates at NCB
XMNCA XA NCB NA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMNCB OUT NCB NB VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMNA NA XA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 nf=1
XMNB NB XA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 nf=1
* --- bias branches, 1 uA each, sunk or sourced by copies of the reference
* PB: PMOS diode, the unit of the folding sources
XMN1 PB IB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMPBD PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
* PCB: a weak PMOS diode (W/L 1/16 of the cascode's): the folding sources keep about 0.38 V Vsd
XMN2 PCB IB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMPCD PCB PCB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 nf=1
* NCB: a weak NMOS diode (W/L 1/8 of the cascode's): NA and NB sit about 0.23 V above VSSA
XMP3 NCB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 nf=1
XMNCD NCB NCB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 nf=1
.ends op1
