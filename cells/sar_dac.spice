* sar_dac: 8-bit charge-redistribution DAC with bottom-plate sampling (VCCD, VREFADC).
* Binary array 128:64:32:16:8:4:2:1 plus a dummy 1 of sky130_fd_pr__cap_mim_m3_1 units, each unit
* its own instance: 256 x 34.4 fF = 8.81 pF (unit 4 x 4 um: 2 fF/um2 on (4 + 0.15)^2 um2, sigma 0.11 %).
* c0 is the MIM top plate (capm), c1 the bottom plate (met3, with the substrate parasitic): the top
* plates make the comparator's node TOP, the bottom plates are driven.
* SAMPLE high: top plate and VCMS on VCM, every bottom plate (dummy too) on VIN. SAMPLE low: the
* top-plate switches open at once; after an internal delay (6-11 ns) the sampling gates open and
* then bottom plate i goes to the reference when Bi is high, else to VSSD; the dummy to VSSD.
* The code then sits where sum(Bi 2^i) VREFADC / 256 crosses VIN (TOP = VCM + Vdac - VIN).
* VCMS: VCM sampled on 8.8 pF behind a switch identical to the top plate's, so that its charge
* injection, its junction leakage and the comparator's kickback per volt match those of TOP.
* Reference: VREFADC reaches the bit switches through a thick PMOS (VREFI), gated by an inverter
* powered from VREFADC whose input is VCCD. With VCCD off the gate sits at VREFADC and the PMOS is
* off, so the thin bit switches (wells on VCCD) cannot forward-bias and feed the 1.8 V rail from
* VREFADC. The top-plate and VCMS switches are NMOS only: no well for VCM to forward-bias either.
* Junction areas: a diffusion 0.29 um long on each side of a gate. Thin PMOS have L >= 0.35 um:
* at L = 0.15 um an off thin PMOS leaks 0.15 uA at ff, 125 C.
.subckt sar_dac VCCD VSSD VREFADC VIN VCM SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 TOP VCMS

* ---- reference gate (review case: VDDA and VREFADC on, VCCD off) ----
* inverter on VREFADC, long devices: crowbar current only while VCCD ramps through 0.5-1.1 V;
* with VCCD >= 1.62 V its PMOS sees Vgs >= +0.02 V and is off
XRI_P rgate VCCD VREFADC VREFADC sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRI_N rgate VCCD VSSD VSSD sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* thick PMOS, body at VREFADC: 1.9 kOhm at ss, -40 C (Vsg = 1.6 V); 8.8 pF settles in 17 ns
XRG VREFI rgate VREFADC VREFADC sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- sampling phases (VCCD logic) ----
* st: top-plate switches' gate, SAMPLE buffered
XI1P sb SAMPLE VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N sb SAMPLE VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P st sb VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N st sb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* delay of both edges: four long inverters (L = 2 um); st to sd 6.5 ns at tt, 5.7-10.8 ns over corners
XD1P d1 sb VCCD VCCD sky130_fd_pr__pfet_01v8 L=2 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1N d1 sb VSSD VSSD sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P d2 d1 VCCD VCCD sky130_fd_pr__pfet_01v8 L=2 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2N d2 d1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3P d3 d2 VCCD VCCD sky130_fd_pr__pfet_01v8 L=2 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3N d3 d2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4P sdb d3 VCCD VCCD sky130_fd_pr__pfet_01v8 L=2 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD4N sdb d3 VSSD VSSD sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

* ---- top plate and its reference: two identical NMOS switches ----
* W/L = 0.84/0.5: 170 kOhm at ss, -40 C, VCCD 1.62 V (Vgs = 0.82 V with 0.8 V of body bias),
* 1.5 us on 8.8 pF (40 time constants in 61 us); L = 0.5 um halves the subthreshold leakage of
* L = 0.15 um at 125 C while TOP swings away from VCM; drain and source areas given for the
* junction leakage, which the matched switch on VCMS cancels
XTS TOP st VCM VSSD sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTR VCMS st VCM VSSD sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
* VCMS hold capacitor: 8 x 1.10 pF = 8.81 pF, the array's total (kickback and leakage per volt match)
XCR0 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33
XCR1 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33
XCR2 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33
XCR3 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33
XCR4 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33
XCR5 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33
XCR6 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33
XCR7 VCMS VSSD sky130_fd_pr__cap_mim_m3_1 W=23.33 L=23.33

* ---- bit switches: bottom plate bi to VIN (sampling TG), VREFI (PMOS) or VSSD (NMOS) ----
* sampling TG W = 0.84 um for bits 7-5, 0.42 um below: under 0.5 MOhm at VIN = 0.8 V, ss, -40 C,
* so the MSB's 4.4 pF settles in 2 us; reference PMOS and ground NMOS 10 kOhm or less (45 ns);
* pg = nand(Bi, ren), ng = nor(Bi, renb)
* bit 7
XSN7 bot7 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP7 bot7 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP7 bot7 pg7 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
XGN7 bot7 ng7 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA7P1 pg7 B7 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA7P2 pg7 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA7N1 pg7 B7 an7 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA7N2 an7 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO7P1 on7 B7 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO7P2 ng7 renb on7 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO7N1 ng7 B7 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO7N2 ng7 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 6
XSN6 bot6 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP6 bot6 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP6 bot6 pg6 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
XGN6 bot6 ng6 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA6P1 pg6 B6 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA6P2 pg6 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA6N1 pg6 B6 an6 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA6N2 an6 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO6P1 on6 B6 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO6P2 ng6 renb on6 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO6N1 ng6 B6 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO6N2 ng6 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 5
XSN5 bot5 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP5 bot5 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP5 bot5 pg5 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
XGN5 bot5 ng5 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA5P1 pg5 B5 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA5P2 pg5 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA5N1 pg5 B5 an5 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA5N2 an5 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO5P1 on5 B5 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO5P2 ng5 renb on5 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO5N1 ng5 B5 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO5N2 ng5 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 4
XSN4 bot4 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP4 bot4 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP4 bot4 pg4 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN4 bot4 ng4 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4P1 pg4 B4 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA4P2 pg4 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA4N1 pg4 B4 an4 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA4N2 an4 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO4P1 on4 B4 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO4P2 ng4 renb on4 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO4N1 ng4 B4 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO4N2 ng4 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 3
XSN3 bot3 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP3 bot3 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP3 bot3 pg3 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN3 bot3 ng3 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3P1 pg3 B3 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA3P2 pg3 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA3N1 pg3 B3 an3 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA3N2 an3 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO3P1 on3 B3 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO3P2 ng3 renb on3 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO3N1 ng3 B3 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO3N2 ng3 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 2
XSN2 bot2 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 bot2 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 bot2 pg2 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN2 bot2 ng2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2P1 pg2 B2 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA2P2 pg2 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA2N1 pg2 B2 an2 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA2N2 an2 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2P1 on2 B2 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO2P2 ng2 renb on2 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO2N1 ng2 B2 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2N2 ng2 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 1
XSN1 bot1 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP1 bot1 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP1 bot1 pg1 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 bot1 ng1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1P1 pg1 B1 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1P2 pg1 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1N1 pg1 B1 an1 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1N2 an1 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO1P1 on1 B1 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO1P2 ng1 renb on1 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO1N1 ng1 B1 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO1N2 ng1 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 0
XSN0 bot0 sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP0 bot0 sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP0 bot0 pg0 VREFI VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN0 bot0 ng0 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0P1 pg0 B0 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA0P2 pg0 ren VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA0N1 pg0 B0 an0 VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA0N2 an0 ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO0P1 on0 B0 VCCD VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO0P2 ng0 renb on0 VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO0N1 ng0 B0 VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO0N2 ng0 renb VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit dummy (always VSSD after sampling)
XSNd botd sd VIN VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPd botd sdbb VIN VCCD sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNd botd ren VSSD VSSD sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
.ends sar_dac
