* ============================================================================
* sar_comp: StrongARM comparator of the converter
* ============================================================================
* StrongARM latch with an NMOS input pair, a NAND SR latch and two output inverters, thin-oxide
* devices on an internal rail VR a threshold below VCCD. CLK low: the latch is reset (every
* internal node to VR, tail off, no static current) and the SR latch holds the last decision.
* CLK rising: OUT goes high when INP > INN, and stays until the next rising edge. INP = VCMS and
* INN = TOP, both near VCM = 0.8 V. OUT swings from 0 to VCCD.
* Rail: every node that switches sits on VR, 1.60 V at ff_hot (VCCD 1.98 V), 1.43 V at tt and
* 1.23 V at ss_cold at rest. The charge kicks of a dynamic latch (the pair's channel charge into
* x1/x2, the cross-coupled PMOS turning off into on/op, an inverter's Miller bump) lift a node
* 20-140 mV above its rail for some ns; on VCCD that put 2.09-2.18 V across thin devices at
* ff_hot. Only the follower XF and the thick inverters at CLK and OUT see VCCD itself.
* Offset: the input pair sets sigma(Vos) = sqrt(2) x 3.36 mV um / sqrt(W L) = 0.27 mV at
* W L = 320 um2; the cross-coupled pairs and the reset switches add about 0.15 mV (their mismatch
* is divided by the pair's gain at the start of the evaluation), hence 32 um2 and 2 um2 for them.
* Kick: as CLK rises the pair's channel charge moves both inputs by about 95 mV. sar_dac holds
* VCMS on a copy of the array (256 like units), so the kick is common mode at every cap corner.
* Speed is not a concern (a quarter CLK is 7.6 us; 1 mV resolves in 0.2-0.6 us), so the tail is a
* weak, long device that keeps the pair near weak inversion (high gm/Id, which lowers the latch's
* share of offset and noise).
* Junction areas: a finger's source and drain are 0.29 um long; shared between fingers.
* Logic PMOS have L = 0.35 um: at L = 0.15 um an off thin PMOS leaks 0.15 uA at ff, 125 C. Logic
* NMOS have L = 0.25 um, the follower 0.6 um: the kit's bins at 0.15-0.18 um and 0.5 um carry a
* negative Eta0 at ss or ff, which ngspice's model check reports.
.subckt sar_comp VCCD VSSD INP INN CLK OUT

* ---- internal rail VR ----
* low-threshold follower, gate on VCCD: VR = VCCD - Vgs, about 0.38 V down at ff_hot and
* 0.39 V at ss_cold; it sources the reset charge (5-10 pC a decision) in tens of ns
XF VCCD VCCD vr VSSD sky130_fd_pr__nfet_01v8_lvt L=0.6 W=20 nf=4 ad=2.9 as=3.63 pd=21.2 ps=26.5
* bleed, three stacked diodes: 38 nA at ff_hot, 1 nA at tt, 12 pA at ss_cold. It holds VR a
* threshold down where leakage would float it to VCCD, and costs nothing cold
XB1 vr vr b1 VSSD sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2 b1 b1 b2 VSSD sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3 b2 b2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VR decoupling, NMOS gate cap of 240 um2 (2 pF)
XCR VSSD vr VSSD VSSD sky130_fd_pr__nfet_01v8 L=10 W=24 ad=6.96 as=6.96 pd=48.6 ps=48.6

* ---- clock buffer ----
* thick input inverter: CLK arrives at VCCD levels, and a thin gate at VCCD over a drain that
* dips a few mV below ground sees more than VCCD
XC1P clkb CLK vr vr sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N clkb CLK VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clki: the latch's clock, on VR
XC2P clki clkb vr vr sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XC2N clki clkb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.25 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- StrongARM latch ----
* tail switch, weak and long: limits the evaluation current to tens of uA
XM0 tail clki VSSD VSSD sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, 8 fingers of 10/4 each: 320 um2 a side for the offset budget
XM1 x1 INP tail VSSD sky130_fd_pr__nfet_01v8 L=4 W=80 nf=8 ad=11.6 as=13.05 pd=84.6 ps=95.2
XM2 x2 INN tail VSSD sky130_fd_pr__nfet_01v8 L=4 W=80 nf=8 ad=11.6 as=13.05 pd=84.6 ps=95.2
* x-node capacitors, NMOS gate caps of 160 um2 (1.4 pF): when CLK rises, the 320 um2 input devices
* invert and draw their channel charge partly from x1/x2; on the bare drains that lifted the x
* nodes 0.65 V above their rail, with these 80 mV. They also lengthen the integration (more gain
* before the latch: offset and noise drop)
XCX1 VSSD x1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=10 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
XCX2 VSSD x2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=10 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
* cross-coupled NMOS, 32 um2 a side: their Vth mismatch is divided by the pair's gain
XM3 on op x1 VSSD sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
XM4 op on x2 VSSD sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
* cross-coupled PMOS, 32 um2 a side, low threshold: VR is 1.1 V while converting at ss_cold,
* where a standard thin PMOS has a threshold near 0.9 V
XM5 on op vr vr sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
XM6 op on vr vr sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.6
* reset switches, 2/1, low threshold for the same reason: a standard device left x1 and on at
* 0.5-0.9 V after 15 us of reset at ss_cold. Their threshold mismatch (4 mV) sets how unequally
* they release the nodes at CLK rising
XM7 on clki vr vr sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 op clki vr vr sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 x1 clki vr vr sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 x2 clki vr vr sky130_fd_pr__pfet_01v8_lvt L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- SR latch and outputs ----
* q = nand(on, qb), qb = nand(op, q): both inputs high (reset) hold; the two NAND gates load on
* and op equally. Minimum devices: the latch only has to follow a resolved rail.
XN1a q on n1 VSSD sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1b n1 qb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1a q on vr vr sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1b q qb vr vr sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2a qb op n2 VSSD sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2b n2 q VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2a qb op vr vr sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2b qb q vr vr sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverters: qn on VR, then a thick inverter on VCCD that drives the controller's input
* and wiring at full VCCD levels. Its PMOS sees VCCD - VR = 0.38 V when qn is high, far under
* its threshold, so it draws no current; thick, it may see OUT's edge bumps beyond the rails.
XN3 qn q VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 qn q vr vr sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4 OUT qn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4 OUT qn VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy inverter on qb: q and qb see the same load
XN5 qbn qb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 qbn qb vr vr sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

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
CWCLKI clki  VSSD 8f
CWVR   vr    VSSD 20f
.ends sar_comp
