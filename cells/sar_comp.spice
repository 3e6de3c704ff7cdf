* ============================================================================
* sar_comp: StrongARM comparator of the converter
* ============================================================================
* StrongARM latch with an NMOS input pair, a NAND SR latch and two output inverters, thin-oxide
* devices on VCCD. CLK low: the latch is reset (every internal node to VCCD, tail off, no static
* current) and the SR latch holds the last decision. CLK rising: OUT goes high when INP > INN, and
* stays until the next rising edge. INP = VCMS and INN = TOP, both near VCM = 0.8 V.
* Offset: the input pair sets sigma(Vos) = sqrt(2) x 3.36 mV um / sqrt(W L) = 0.27 mV at
* W L = 320 um2; the cross-coupled pairs and the reset switches add about 0.15 mV (their mismatch
* is divided by the pair's gain at the start of the evaluation), hence 32 um2 and 2 um2 for them.
* Kick: as CLK rises the pair's channel charge moves both inputs by about 95 mV. sar_dac holds
* VCMS on a copy of the array (256 like units), so the kick is common mode at every cap corner.
* Speed is not a concern (a quarter CLK is 7.6 us; 1 mV resolves in 0.2 us), so the tail is a weak,
* long device that keeps the pair near weak inversion (high gm/Id, which lowers the latch's share
* of offset and noise).
* Junction areas: a finger's source and drain are 0.29 um long; shared between fingers.
* Logic PMOS have L = 0.35 um: at L = 0.15 um an off thin PMOS leaks 0.15 uA at ff, 125 C.
.subckt sar_comp VCCD VSSD INP INN CLK OUT
* tail switch, weak and long: limits the evaluation current to tens of uA at VCCD = 1.98 V
XM0 tail CLK VSSD VSSD sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, 8 fingers of 10/4 each: 320 um2 a side for the offset budget
XM1 x1 INP tail VSSD sky130_fd_pr__nfet_01v8 L=4 W=80 nf=8 ad=11.6 as=13.05 pd=84.6 ps=95.2
XM2 x2 INN tail VSSD sky130_fd_pr__nfet_01v8 L=4 W=80 nf=8 ad=11.6 as=13.05 pd=84.6 ps=95.2
* x-node capacitors, NMOS gate caps of 160 um2 (1.4 pF): when CLK rises, the 320 um2 input devices
* invert and draw their channel charge partly from x1/x2; on the bare drains (about 0.1 pF) that
* lifted the x nodes 0.65 V above VCCD (forward-biasing the reset PMOS drains); with these, under
* 0.1 V. They also lengthen the integration (more gain before the latch: offset and noise drop)
XCX1 VSSD x1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=10 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
XCX2 VSSD x2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=10 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
* cross-coupled NMOS, 32 um2 a side: their Vth mismatch is divided by the pair's gain
XM3 on op x1 VSSD sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
XM4 op on x2 VSSD sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
* cross-coupled PMOS, 32 um2 a side
XM5 on op VCCD VCCD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
XM6 op on VCCD VCCD sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
* reset switches, 2/1: their threshold mismatch (4 mV) sets how unequally they release the nodes
* at CLK rising; a reset takes a few ns, against 15 us of CLK low
XM7 on CLK VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 op CLK VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 x1 CLK VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 x2 CLK VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SR latch, q = nand(on, qb), qb = nand(op, q): both inputs high (reset) hold; the two NAND
* gates load on and op equally. Minimum devices: the latch only has to follow a resolved rail.
XN1a q on n1 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1b n1 qb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1a q on VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1b q qb VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2a qb op n2 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2b n2 q VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2a qb op VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2b qb q VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverters, tapered x2, to drive the controller's input and wiring
XN3 qn q VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 qn q VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4 OUT qn VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4 OUT qn VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
* dummy inverter on qb: q and qb see the same load
XN5 qbn qb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 qbn qb VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- wire loads, 0.1 fF/um of estimated route ----
* input gates along the 80 um pair, drains under it; equal on both sides
CWINP  INP   VSSD 8f
CWINN  INN   VSSD 8f
CWX1   x1    VSSD 6f
CWX2   x2    VSSD 6f
CWTAIL tail  VSSD 4f
CWON   on    VSSD 4f
CWOP   op    VSSD 4f
CWQ    q     VSSD 1f
CWQB   qb    VSSD 1f
CWCLK  CLK   VSSD 10f
.ends sar_comp
