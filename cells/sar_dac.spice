* ============================================================================
* sar_dac: 8-bit charge-redistribution array, bottom-plate sampling
* ============================================================================
* Binary array 128:64:32:16:8:4:2:1 plus a dummy 1 of sky130_fd_pr__cap_mim_m3_1 units, each unit
* its own instance: 256 x 34.4 fF = 8.81 pF (unit 4 x 4 um, 2.8 % / 4.15 um = 0.67 % a unit).
* c0 is the MIM top plate (capm), c1 the bottom plate (met3): the top plates make TOP, the
* comparator's node, and the bottom plates are driven.
* SAMPLE high: top plate and VCMS on VCM, every bottom plate (dummy too) on VIN, bit switches off.
* SAMPLE low: the top-plate switches open at once; after an internal delay (29 ns at tt) the
* sampling gates open and then bottom plate i goes to the reference when Bi is high, else to VSSD
* through XSOFT. The code must be valid before SAMPLE falls: sar_ctrl sets the first trial code a
* CLK earlier, since a code that arrives with SAMPLE's fall grounds every bottom plate for tens of
* ns and pulls TOP below ground.
* TOP = VCM + Vdac - VIN, so the code sits where sum(Bi 2^i) VREFADC / 256 crosses VIN.
* VCMS: VCM sampled on 256 units of the array's own 4 x 4 um unit behind a switch identical to the
* top plate's. Its charge injection, junction leakage, edge term at every cap corner and the
* comparator's kick per volt then match those of TOP, and the kick stays common mode. (Eight
* 23.3 um units moved 3.8 % against the array at the cap corners: 0.55 LSB with the kick.)
* Reference: VREFADC reaches the bit switches through a thick PMOS (VREFI), gated by a detector
* powered from VREFADC that sees VCCD. Until VCCD is up the PMOS is off, so the thin bit switches
* (wells on VCCD) cannot forward-bias and feed the 1.8 V rail from VREFADC. The top-plate and VCMS
* switches are NMOS only: no well for VCM to forward-bias either.
* Junction areas: a diffusion 0.29 um long on each side of a gate. Thin PMOS have L >= 0.35 um:
* at L = 0.15 um an off thin PMOS leaks 0.15 uA at ff, 125 C.
.subckt sar_dac VCCD VSSD VREFADC VIN VCM SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 TOP VCMS

* ---- reference gate: VREFADC kept off the core rail until VCCD is up ----
* A detector on VREFADC turns VREFI on only once VCCD passes 1.20-1.36 V. Turned on with VCCD at
* 0.8 V, VREFI reached the bottom plates through thin switches whose gates sat at VCCD, and the
* sampling PMOS passed them onto the thin side 0.6-0.8 V above VCCD.
* det: a weak low-threshold PMOS from VREFADC against three stacked NMOS on VCCD; no static current
* once VCCD is up, since the PMOS then sees Vgs >= -0.02 V
XDP   det   VCCD VREFADC VREFADC sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN1  det   VCCD dn1     VSSD    sky130_fd_pr__nfet_01v8     L=1 W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2  dn1   dn1  dn2     VSSD    sky130_fd_pr__nfet_01v8     L=1 W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN3  dn2   dn2  VSSD    VSSD    sky130_fd_pr__nfet_01v8     L=1 W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
* two inverters on VREFADC restore full levels: rgate high keeps XRG off
XDI1P detb  det  VREFADC VREFADC sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDI1N detb  det  VSSD    VSSD    sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDI2P rgate detb VREFADC VREFADC sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDI2N rgate detb VSSD    VSSD    sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* thick PMOS, body at VREFADC: 1.9 kOhm at ss, -40 C (Vsg = 1.6 V); 8.8 pF settles in 17 ns
XRG VREFI rgate VREFADC VREFADC sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* VREFI held at ground while XRG is off: its leakage must not float VREFI up
XRD VREFI rgate VSSD VSSD sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- sampling phases (VCCD logic) ----
* st: top-plate switches' gate, SAMPLE buffered
XI1P sb SAMPLE VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N sb SAMPLE VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P st sb VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N st sb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* delay of both edges: three inverters into 270 fF gate capacitors, then a short one. With
* L = 2 um inverters and no capacitors, each stage's Miller kick drove the one before it 0.27 V
* beyond the rails (2.25 V across a device at VCCD 1.98 V).
XD1P d1 sb VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1N d1 sb VSSD VSSD sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDC1 VSSD d1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2P d2 d1 VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2N d2 d1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDC2 VSSD d2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD3P d3 d2 VCCD VCCD sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3N d3 d2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDC3 VSSD d3 VSSD VSSD sky130_fd_pr__nfet_01v8 L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD4P sdb d3 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD4N sdb d3 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sd: SAMPLE delayed; drives the sampling gates (sd, sdb)
XI3P sd sdb VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XI3N sd sdb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4P sdbb sd VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XI4N sdbb sd VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ren = nor(st, sd): the reference and ground switches only once the sampling gates are open,
* and off at once when SAMPLE rises (break before make on both edges)
XR1P rn1 st VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XR2P ren sd rn1 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XR1N ren st VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2N ren sd VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

XR3P renb ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
XR3N renb ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- soft ground: every ground switch returns through XSOFT, whose gate ramps up ----
* When SAMPLE falls, the plates bound for ground fall from VIN within a few ns through their
* NMOS while the MSB plate climbs to the reference through 4 kOhm; the floating TOP, and the MSB
* plate with it, followed the grounded plates below ground (-0.33 V at tt, VIN = 1.41 V). XSOFT's
* gate gs ramps over about 200 ns (a weak PMOS into 1.4 pF), so the grounded plates fall no
* faster than the reference plates rise; gs falls at once when ren falls.
XSR1P gs renb VCCD VCCD sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR1N gs renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSC VSSD gs VSSD VSSD sky130_fd_pr__nfet_01v8 L=10 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
* 60 Ohm once on: the grounded plates settle in ns during the trials
XSOFT gsoft gs VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.5

* ---- top plate and its reference: two identical low-threshold NMOS switches ----
* At ss, -40 C, VCCD 1.62 V the gate sees 0.82 V above VCM with 0.8 V of body bias. A standard
* 0.84/0.5 device sat near its threshold there: with mismatch TOP stood 150 mV off VCM at the end
* of sampling and a 1.35 V input converted 25 codes low (converter_codes, ss_cold). The low-
* threshold device, 2.5 times wider, settles 8.8 pF in the 61 us. L = 0.5 um keeps its leakage
* down at 125 C; the matched switch on VCMS cancels leakage and charge injection.
XTS TOP st VCM VSSD sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.1 ad=0.61 as=0.61 pd=4.78 ps=4.78
XTR VCMS st VCM VSSD sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2.1 ad=0.61 as=0.61 pd=4.78 ps=4.78

* ---- VCMS hold: 256 units of the array's unit, top plate (c0) on VCMS ----
XCR0 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR1 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR2 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR3 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR4 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR5 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR6 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR7 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR8 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR9 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR10 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR11 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR12 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR13 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR14 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR15 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR16 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR17 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR18 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR19 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR20 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR21 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR22 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR23 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR24 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR25 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR26 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR27 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR28 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR29 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR30 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR31 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR32 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR33 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR34 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR35 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR36 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR37 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR38 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR39 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR40 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR41 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR42 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR43 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR44 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR45 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR46 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR47 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR48 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR49 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR50 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR51 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR52 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR53 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR54 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR55 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR56 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR57 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR58 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR59 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR60 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR61 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR62 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR63 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR64 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR65 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR66 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR67 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR68 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR69 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR70 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR71 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR72 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR73 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR74 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR75 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR76 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR77 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR78 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR79 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR80 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR81 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR82 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR83 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR84 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR85 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR86 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR87 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR88 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR89 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR90 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR91 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR92 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR93 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR94 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR95 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR96 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR97 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR98 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR99 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR100 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR101 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR102 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR103 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR104 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR105 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR106 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR107 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR108 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR109 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR110 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR111 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR112 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR113 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR114 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR115 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR116 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR117 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR118 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR119 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR120 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR121 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR122 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR123 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR124 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR125 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR126 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR127 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR128 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR129 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR130 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR131 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR132 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR133 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR134 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR135 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR136 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR137 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR138 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR139 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR140 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR141 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR142 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR143 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR144 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR145 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR146 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR147 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR148 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR149 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR150 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR151 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR152 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR153 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR154 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR155 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR156 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR157 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR158 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR159 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR160 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR161 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR162 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR163 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR164 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR165 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR166 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR167 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR168 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR169 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR170 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR171 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR172 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR173 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR174 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR175 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR176 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR177 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR178 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR179 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR180 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR181 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR182 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR183 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR184 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR185 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR186 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR187 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR188 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR189 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR190 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR191 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR192 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR193 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR194 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR195 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR196 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR197 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR198 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR199 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR200 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR201 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR202 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR203 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR204 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR205 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR206 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR207 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR208 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR209 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR210 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR211 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR212 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR213 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR214 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR215 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR216 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR217 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR218 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR219 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR220 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR221 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR222 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR223 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR224 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR225 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR226 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR227 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR228 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR229 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR230 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR231 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR232 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR233 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR234 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR235 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR236 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR237 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR238 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR239 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR240 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR241 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR242 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR243 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR244 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR245 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR246 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR247 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR248 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR249 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR250 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR251 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR252 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR253 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR254 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCR255 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* ---- bit switches: bottom plate bi to VIN (sampling TG), VREFI (PMOS) or VSSD (NMOS) ----
* sampling TG W = 0.84 um for bits 7-5, 0.42 um below: under 0.5 MOhm at VIN = 0.8 V, ss, -40 C,
* so the MSB's 4.4 pF settles in 2 us. Reference PMOS and ground NMOS of bits 7-5 are four times
* the lower bits': the plates must hold against the comparator's kick, which lasts a few ns.
* Behind 1.68 um PMOS the MSB plate gave way, TOP kicked more than VCMS and every edge with bit
* 7 set moved 0.5 LSB low (converter_edges, tt);
* pg = ren ? not Bi : VCCD and ng = ren ? not Bi : VSSD, each a transmission gate from bbi with a
* pull device; the ground NMOS return through XSOFT. NAND and NOR gates left their stack nodes
* floating while ren was low, and B's edges drove them 0.13 V below ground (2.11 V across a
* device at VCCD 1.98 V)
* bit 7
XSN7 bot7 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP7 bot7 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP7 bot7 pg7 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XGN7 bot7 ng7 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3
XBI7P bb7 B7 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI7N bb7 B7 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT7N pg7 ren bb7 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT7P pg7 renb bb7 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU7 pg7 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT7N ng7 ren bb7 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT7P ng7 renb bb7 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND7 ng7 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 6
XSN6 bot6 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP6 bot6 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP6 bot6 pg6 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XGN6 bot6 ng6 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3
XBI6P bb6 B6 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI6N bb6 B6 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT6N pg6 ren bb6 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT6P pg6 renb bb6 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU6 pg6 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT6N ng6 ren bb6 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT6P ng6 renb bb6 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND6 ng6 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 5
XSN5 bot5 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP5 bot5 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP5 bot5 pg5 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XGN5 bot5 ng5 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 ad=0.974 as=0.974 pd=7.3 ps=7.3
XBI5P bb5 B5 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI5N bb5 B5 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT5N pg5 ren bb5 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT5P pg5 renb bb5 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU5 pg5 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT5N ng5 ren bb5 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT5P ng5 renb bb5 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND5 ng5 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 4
XSN4 bot4 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP4 bot4 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP4 bot4 pg4 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN4 bot4 ng4 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI4P bb4 B4 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI4N bb4 B4 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT4N pg4 ren bb4 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT4P pg4 renb bb4 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU4 pg4 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT4N ng4 ren bb4 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT4P ng4 renb bb4 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND4 ng4 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 3
XSN3 bot3 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP3 bot3 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP3 bot3 pg3 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN3 bot3 ng3 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI3P bb3 B3 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI3N bb3 B3 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3N pg3 ren bb3 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3P pg3 renb bb3 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU3 pg3 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT3N ng3 ren bb3 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT3P ng3 renb bb3 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND3 ng3 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 2
XSN2 bot2 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 bot2 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 bot2 pg2 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN2 bot2 ng2 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI2P bb2 B2 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI2N bb2 B2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2N pg2 ren bb2 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2P pg2 renb bb2 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU2 pg2 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT2N ng2 ren bb2 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT2P ng2 renb bb2 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 ng2 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 1
XSN1 bot1 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP1 bot1 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP1 bot1 pg1 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 bot1 ng1 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI1P bb1 B1 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI1N bb1 B1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT1N pg1 ren bb1 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT1P pg1 renb bb1 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU1 pg1 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT1N ng1 ren bb1 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT1P ng1 renb bb1 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND1 ng1 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 0
XSN0 bot0 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP0 bot0 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP0 bot0 pg0 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN0 bot0 ng0 gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBI0P bb0 B0 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI0N bb0 B0 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT0N pg0 ren bb0 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT0P pg0 renb bb0 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU0 pg0 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT0N ng0 ren bb0 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT0P ng0 renb bb0 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND0 ng0 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit dummy (always VSSD after sampling)
XSNd botd sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPd botd sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNd botd ren gsoft VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- the array: top plate (c0) on TOP, bottom plate (c1) on its bit's node; one instance a unit ----
* bit 7: 128 units
XC7_0 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_1 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_2 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_3 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_4 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_5 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_6 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_7 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_8 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_9 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_10 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_11 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_12 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_13 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_14 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_15 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_16 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_17 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_18 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_19 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_20 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_21 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_22 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_23 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_24 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_25 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_26 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_27 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_28 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_29 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_30 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_31 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_32 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_33 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_34 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_35 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_36 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_37 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_38 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_39 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_40 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_41 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_42 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_43 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_44 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_45 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_46 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_47 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_48 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_49 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_50 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_51 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_52 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_53 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_54 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_55 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_56 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_57 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_58 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_59 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_60 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_61 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_62 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_63 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_64 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_65 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_66 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_67 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_68 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_69 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_70 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_71 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_72 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_73 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_74 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_75 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_76 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_77 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_78 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_79 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_80 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_81 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_82 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_83 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_84 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_85 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_86 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_87 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_88 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_89 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_90 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_91 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_92 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_93 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_94 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_95 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_96 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_97 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_98 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_99 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_100 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_101 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_102 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_103 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_104 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_105 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_106 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_107 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_108 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_109 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_110 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_111 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_112 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_113 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_114 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_115 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_116 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_117 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_118 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_119 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_120 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_121 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_122 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_123 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_124 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_125 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_126 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC7_127 TOP bot7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit 6: 64 units
XC6_0 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_1 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_2 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_3 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_4 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_5 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_6 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_7 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_8 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_9 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_10 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_11 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_12 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_13 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_14 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_15 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_16 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_17 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_18 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_19 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_20 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_21 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_22 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_23 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_24 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_25 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_26 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_27 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_28 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_29 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_30 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_31 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_32 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_33 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_34 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_35 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_36 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_37 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_38 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_39 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_40 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_41 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_42 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_43 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_44 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_45 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_46 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_47 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_48 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_49 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_50 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_51 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_52 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_53 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_54 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_55 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_56 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_57 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_58 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_59 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_60 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_61 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_62 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC6_63 TOP bot6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit 5: 32 units
XC5_0 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_1 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_2 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_3 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_4 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_5 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_6 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_7 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_8 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_9 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_10 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_11 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_12 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_13 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_14 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_15 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_16 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_17 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_18 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_19 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_20 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_21 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_22 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_23 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_24 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_25 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_26 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_27 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_28 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_29 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_30 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC5_31 TOP bot5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit 4: 16 units
XC4_0 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_1 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_2 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_3 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_4 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_5 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_6 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_7 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_8 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_9 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_10 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_11 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_12 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_13 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_14 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4_15 TOP bot4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit 3: 8 units
XC3_0 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_1 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_2 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_3 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_4 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_5 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_6 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_7 TOP bot3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit 2: 4 units
XC2_0 TOP bot2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_1 TOP bot2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_2 TOP bot2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_3 TOP bot2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit 1: 2 units
XC1_0 TOP bot1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_1 TOP bot1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit 0: 1 unit
XC0_0 TOP bot0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* bit dummy: 1 unit
XCD TOP botd sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* ---- wire loads, 0.1 fF/um of estimated route ----
* TOP and VCMS: 16 x 16 units at 5 um pitch, 16 straps of 80 um and 20 um to the switch
CWTOP   TOP   VSSD 130f
CWVCMS  VCMS  VSSD 130f
* bottom plates: 5 um a unit in the array plus 100 um from the switch bank
CWB7    bot7  VSSD 74f
CWB6    bot6  VSSD 42f
CWB5    bot5  VSSD 26f
CWB4    bot4  VSSD 18f
CWB3    bot3  VSSD 14f
CWB2    bot2  VSSD 12f
CWB1    bot1  VSSD 11f
CWB0    bot0  VSSD 11f
CWBD    botd  VSSD 11f
* phases and reference along the nine switch slices, 150 um; st also reaches the array
CWST    st    VSSD 20f
CWSD    sd    VSSD 15f
CWSDBB  sdbb  VSSD 15f
CWREN   ren   VSSD 15f
CWRENB  renb  VSSD 15f
CWGSOFT gsoft VSSD 15f
CWVREFI VREFI VSSD 14f
CWVIN   VIN   VSSD 15f
* bit-switch gates, 10 um each
CWPG7   pg7   VSSD 1f
CWPG6   pg6   VSSD 1f
CWPG5   pg5   VSSD 1f
CWPG4   pg4   VSSD 1f
CWPG3   pg3   VSSD 1f
CWPG2   pg2   VSSD 1f
CWPG1   pg1   VSSD 1f
CWPG0   pg0   VSSD 1f
CWNG7   ng7   VSSD 1f
CWNG6   ng6   VSSD 1f
CWNG5   ng5   VSSD 1f
CWNG4   ng4   VSSD 1f
CWNG3   ng3   VSSD 1f
CWNG2   ng2   VSSD 1f
CWNG1   ng1   VSSD 1f
CWNG0   ng0   VSSD 1f
.ends sar_dac
