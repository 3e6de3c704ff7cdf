# Siatherm blocks: ports, levels and budgets

## 1. Scope

This page gives the interface of every leaf block in cells/, one subcircuit a file, as the levels
in levels/ wire them, and the placement of the two drawn blocks. Port order is the subcircuit's.
Levels are the benches' figures at tt unless a corner is named; budgets are typical currents while
converting.

## 2. Supplies and shared conventions

VDDA is 3.0 to 3.6 V and carries thick-oxide g5v0d10v5 devices only, except the thin ZTC diode M2.
VCCD is 1.62 to 1.98 V and carries thin-oxide 1.8 V devices. VSSA and VSSD are one substrate at
0 V. VREFADC is the chip's 1.6 V converter reference.

Every undrawn cell and every net between blocks carries an estimated wire capacitance of 0.1 fF per
micrometre of expected route, written beside it in the netlist. The drawn blocks, ztc_core and op1,
carry none: the benches simulate their capacitance-only extraction instead.

## 3. Bias distribution

ztc_core sources its temperature-stable current I, 3.8 uA at tt, through cascoded pfet_g5v0d10v5
mirrors. Each op amp takes I/4 = 0.95 uA sourced into its IB pin, sinks it in a thick NMOS diode
and mirrors it as it needs. trim_dac takes 0.22 uA the same way at ITR, as the tail of its
amplifier.

## 4. Analog front end (VDDA)

The front end's blocks are listed below.

| block | ports | levels | budget |
|---|---|---|---|
| ztc_core | VDDA VSSA PG N2 VREF5 VREF18 VSENSE IBOUT IB1 IB2 IB3 ITR RS0 RS1 RS2 RS0B RS1B RS2B | PG is the mirror gate, driven by op1; VREF5 1.30-1.40 V, VREF18 0.78-0.86 V, VSENSE 0.50-0.83 V falling 1.75 mV/C; R = R0 (1 + 0.04 (RSEL - 4)) of 28 equal units | 2 I, I/4 each for Ms, IBOUT, PCAS and three bias copies, 0.22 uA for ITR |
| op1 | VDDA VSSA INP INN OUT IB | INP = N2, INN = VREF5, OUT = PG, about VDDA - 1.2 V | 8 uA |
| op2 | VDDA VSSA INP INN OUT IB | unity buffer of VSENSE, OUT = VSB | 10 uA |
| op3 | VDDA VSSA VX VSB INV OUT IB | VTEMP = (1 + G) VX - G VSB + I_TRIM Rf, G = Rf/Rg = 4 (8 and 2 like units); INV is the Rf-Rg node | 20 uA with Rf and Rg |
| vref_div | VREFADC VSSA VX VCM VH | VX = VREFADC x 53/128 = 0.6625 V, VH = VREFADC x 100/128 = 1.25 V, VCM = VREFADC/2 | 3.9 uA from VREFADC (limit 5), reported apart |
| trim_dac | VDDA VSSA ITR VH T0..T5 T0B..T5B OUT DUMP | sinks TRIM x I_U from OUT (op3's INV), the rest of 63 I_U into DUMP; I_U = VH / (96 RT) = 13.2 nA with RT thirty Rf units, a step of 3.50 mV (nominal transfer) | about 2.3 uA by its branch currents: RT 1.27, the reference 0.21, the sinks 0.83 |
| lvlshift | VDDA VCCD VSSA A Y YB | Y = A and YB = not A at VDDA levels; Y low while VCCD is off or below about 0.8 V | nine copies, 0.07-0.39 uA in all |

## 5. Converter (VCCD, VREFADC)

The converter's blocks are listed below; levels/siatherm.spice joins them in the level converter.

| block | ports | levels | budget |
|---|---|---|---|
| sar_limiter | VDDA VCCD VSSA IN OUT | IN = VTEMP; OUT = VTL, the thin side, never above VCCD, cut off while VCCD is off | 1 uA |
| sar_dac | VDDA VCCD VSSD VREFADC VIN VCM SAMPLE B7..B0 TOP VCMS | SAMPLE high: bottom plates on VIN, TOP and VCMS on VCM. SAMPLE low: bottom plate i on VREFADC when Bi is high, else on VSSD through a soft ground. VCMS holds on 256 of the array's own units. VREFADC reaches the bit switches only once VCCD passes 1.20-1.36 V. Section 5.1 | 2 uA from VCCD; 0.02 uA from VDDA |
| sar_comp | VCCD VSSD INP INN CLK OUT | INP = VCMS, INN = TOP; on CLK rising OUT goes high when INP > INN and holds; OUT swings 0 to VCCD; the latch runs on an internal rail VR (section 5.2) | 0.03-0.12 uA at 1 kS/s |
| sar_ctrl (rtl/, SystemVerilog, under d_cosim in the chain) | CLK RST_N START CMP, SAMPLE CMP_CLK B[7:0] DOUT[7:0] EOC | B takes 0x80 one CLK before SAMPLE falls; eight trials; reset holds SAMPLE high so that the array tracks | 3 uA at 32.768 kHz |

The code is DOUT = floor(256 x VTEMP / VREFADC), rising with temperature; one LSB is 6.25 mV.

### 5.1 sar_dac

sar_dac is the 8-bit binary array of 256 MIM units, 8.81 pF, with bottom-plate sampling. Its
ports are listed below.

| port | kind | level | use |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | the sampling gates' level shifter and its VCCD-low reset only |
| VCCD | supply | 1.62-1.98 V | logic, bit switches, thin PMOS sampling switches |
| VSSD | ground | 0 V | one substrate with VSSA |
| VREFADC | reference | 1.6 V | the bit switches' reference, through a thick PMOS gated by VCCD |
| VIN | analog in | 0.1-1.5 V | sar_limiter's VTL |
| VCM | analog in | VREFADC/2 | top-plate level while sampling |
| SAMPLE | logic in, VCCD | high: sample | sar_ctrl holds it high while idle and in reset |
| B7..B0 | logic in, VCCD | high: reference | trial code, valid a CLK before SAMPLE falls |
| TOP | analog out | about VCM | the array's top plate, sar_comp's INN |
| VCMS | analog out | about VCM | VCM held on 256 units, sar_comp's INP |

Each bit's sampling switch is a thick nfet_g5v0d10v5 whose gate, gate_n, swings from VSSD to VDDA,
beside a thin pfet_01v8 whose gate, gate_p, swings on VCCD; both are 0.84 um wide for bits 7-5 and
0.42 um below. At VCCD 1.62 V, VDDA 3.0 V, ss, -40 C the pair stays under 7.6 kOhm from VIN = 0.1
to 1.5 V with mismatch, the thick NMOS strong at low inputs and the PMOS near 1.5 V. A latch on
VDDA driven by SAMPLE's delayed copy sets gate_n; while VCCD is off or below about 0.8 V with VDDA
up, a VDDA-side detector holds gate_n at VSSD. gate_p follows gate_n as read back on VCCD.

The phases follow SAMPLE in the order below, with the sar_dac bench's figures. A sampling gate
is off with gate_n below 0.3 V and gate_p above VCCD - 0.3 V, and conducts with gate_n above VDDA/2
or gate_p below VCCD/2; the bit switches start to close with ren above 0.3 V and are off below it.

| edge | order | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| SAMPLE falls | the top-plate switches open at once; gate_n falls after the delay chain and the shifter | t_gate_ns, st to gate_n at half swing | 28.0 ns | 37.9 ns | 24.8 ns |
| SAMPLE falls | the bit switches close a margin after both sampling gates are off | gap_fall_ns, at least 3 ns | 16.8 ns | 34.6 ns | 10.9 ns |
| SAMPLE rises | the top-plate switches close at once; the bit switches open only once the sampling gates conduct | gap_rise_ns, the time the plates float; negative, none | -2.04 ns | -2.92 ns | -1.64 ns |

The sampling figures are taken 61 us after SAMPLE rises, two CLK, a third of what sar_ctrl gives.
They are listed below, worst of the bench's cases; figures under 0.02 LSB are at the
simulation's resolution.

| figure | tt | ss_cold | ff_hot | bound |
|---|---|---|---|---|
| sample_shortfall_lsb: plates from 0 V and from 1.6 V to 0.1, 0.8, 1.0 and 1.5 V | 0.0092 LSB | 0.0085 LSB | 0.0089 LSB | 0.25 LSB |
| settle_lsb: 0 V to 1.5 V, plates and TOP | 0.012 LSB | 0.012 LSB | 0.015 LSB | 0.25 LSB |
| droop_lsb at 125 C | 0.0085 LSB | 0.0007 LSB | 0.0075 LSB | 0.2 LSB |
| mean VDDA current, 1 kS/s | 0.021 uA | 0.0080 uA | 0.043 uA | |

### 5.2 sar_comp

sar_comp is a StrongARM latch with a 320 um2 NMOS input pair, a NAND SR latch and an output
inverter. CLK low resets the latch with no static current and the SR latch holds the last
decision; CLK rising starts a decision, and OUT follows within a microsecond.

Every switching node sits on VR, an internal rail one low-threshold follower below VCCD. At
ff_hot, where VCCD is itself 1.98 V, the charge kicks of the latch then stay under the rail of
the thin devices. CLK enters and OUT leaves through thick-oxide inverters, so the pins keep VCCD
levels; only the follower sees VCCD across its thin oxide, gate to body. The bleed that holds VR
down costs 38 nA at ff_hot and nothing measurable cold.

The comparator's figures at each corner are listed below, from the sar_comp bench (offset over
the 20 mismatch seeds at tt) and, for the largest thin-device voltage, from the converter's
guard run.

| figure | tt | ss_cold | ff_hot | bound |
|---|---|---|---|---|
| VR at rest | 1.425 V | 1.232 V | 1.599 V | |
| offset sigma, 20 seeds | 0.213 mV | | | 0.5 mV |
| 1 mV resolved, CLK to OUT | 244 ns | 534 ns | 219 ns | 7600 ns |
| input noise, rms | 0.0051 LSB | 0.0039 LSB | 0.0070 LSB | 0.2 LSB |
| mean VCCD current, 8 decisions a ms | 0.044 uA | 0.032 uA | 0.117 uA | about 2 uA |
| largest voltage on a thin device but the follower | 1.49 V | 1.33 V | 1.68 V | 1.98 V |

## 6. Analog pins

VREF5 and VREF18 sit inside the core loop. Each takes at most 10 pF and gate loads only, with
leakage under 1 nA: the op1_loop bench runs with 10 pF on both, on VREF18 alone and on VREF5
alone. IBOUT sources I/4 into a node between 0.5 V and VDDA - 1 V.

## 7. Drawn blocks

ztc_core and op1 are drawn by layout/ztc_core.tcl and layout/op1.tcl (`make layout`), which place
the kit's device PCells and draw the wiring. Each drawn block has a configuration of its own,
signoff/ztc_core.toml and signoff/op1.toml, with DRC, LVS and one row on the block alone.
doc/ztc_core.png and doc/op1.png are drawn by layout/png.py.

### 7.1 ztc_core, 187 x 150 um

The core is laid out in rows, from the bottom.

1. Row R holds R's 28 units between two dummy units. The switched units sit symmetrically in the
   main part (seg2 at positions 7, 13, 16, 22, seg1 at 10 and 19, seg0 at 14), so that a gradient
   along the row moves R0 and its steps alike. The three RSEL switches sit at the row's right end
   in their own p-tap ring. M2's four thin units and their end dummies sit in a separate p-tap
   ring away from the thick-oxide area.
2. Row N holds M1's four units symmetric about NCS, the PCAS-bias copy that is itself an M1 unit
   (dummy, A, B, NCS, C, D, dummy), and the start-up NMOS, in one p-tap ring.
3. The PMOS mirror shares one n-well with an n-tap ring. The M1 (1), R-M2 (2) and Ms (S) units
   interdigitate as 1 2 1 2 S 2 1 2 1 on one centroid between dummies, each cascode under its
   unit. The IBOUT, IB1 and IB2 copies sit at the left, IB3 and the trim reference at the right,
   and the ten start-up PMOS stand in a column at the well's right end.
4. The eight 25 x 25 um MIM units of the compensation capacitor sit at the top left, PG on the top
   plate. Ms's four units and their end dummies stand to the right in their own p-tap ring, with
   tap columns between the units.

N2's track lies at the edge of its channel beside VREF5 only: its coupling to PCAS cost 3 deg of
loop phase margin in the first cut.

### 7.2 op1, 98 x 90 um

op1 is six rows, each wired into a channel of metal3 tracks below it, from the bottom.

1. Bias: dummy, MN1, MT1, MB0, MT2, MN2, dummy; the two tail units sit either side of the
   reference diode.
2. The input pair, two units a side, ABBA between end dummies.
3. The NMOS mirror's bottom devices, ABBA between end dummies.
4. The NMOS cascodes and the NCB diode.
5. The PMOS folding sources, common-centroid, with the PB diode and NCB's source, in the n-well.
6. The PMOS cascodes and the PCB diode, in the n-well.

A p-tap ring closes the block; the n-well has an n-tap ring inside and a p-tap ring outside, and a
tap bar under each row keeps every diffusion within 15 um of a tap.

## 8. Error budget after trim

The code's error after the one-point trim at 25 °C adds the terms below, each at its worst over
the corners, temperatures and seeds of the last full sign-off run ("Siatherm datasheet", section 4),
and the reference's drift at the most the remainder allows. One LSB is about 0.9 °C.

| term | worst | source |
|---|---|---|
| the ideal converter's code after trim, read at the code's centre | 1.70 °C | trim bench, 20 seeds at every corner |
| the converter's edges in situ, op3 driving | 0.36 LSB, 0.33 °C | converter_edges bench |
| VREFADC's drift from its value at 25 °C, ±3.2 mV at 0.33 LSB/mV | 0.97 °C | vrefadc bench |
| total, against the ±3 °C limit | 3.0 °C | |

The code follows the converter reference. VX is 53/128 of VREFADC and the TRIM current is VH over
a resistor, VH a share of VREFADC, while 4 VSB, 2.8 V at 25 °C, is absolute: VTEMP moves 2.14 mV
for each millivolt of VREFADC, and the code, 256 VTEMP / VREFADC, moves 0.20 to 0.33 LSB, most at
-40 °C where VTEMP is lowest (vrefadc bench at every corner at -40, 25 and 125 °C, held within
0.35 LSB/mV by the row vrefadc_sensitivity). That is 0.18 to 0.30 °C a millivolt. A static error
of VREFADC moves the code at 25 °C like any offset, and the trim removes it. Its drift over
temperature stays. With the other terms at their worst, the ±3 °C limit leaves 0.97 °C for it:
VREFADC must hold within ±3.2 mV (±0.2 %) of its value at 25 °C over -40 to 125 °C. Every bench
drives an ideal 1.6 V, so the sign-off rows hold that drift at zero.
