# Siatherm datasheet

On-die temperature sensor macro for SKY130 (sky130A), -40 to 125 °C into an 8-bit code.

## 1. Description

Siatherm converts die temperature from -40 to 125 °C into an 8-bit code that rises with
temperature, to within ±3 °C after one trim at 25 °C. The analog rail VDDA is 3.0 to 3.6 V; the
converter and the logic run on the chip's core rail VCCD, 1.8 V ±10 %.

The sensor is a double zero-temperature-coefficient (DZTC) core. A thick-oxide nfet_g5v0d10v5 and a
thin-oxide nfet_01v8, each diode-connected at its own ZTC bias, set VREF5 and VREF18. op1 holds
their difference across a res_high_po resistor R, so the core current I = (VREF5 - VREF18) / R is
temperature-stable. A thick sense diode on a copy of I gives VSENSE, which falls about 1.75 mV/°C.
op2 buffers it, and op3, a gain stage of like resistors with G = 4, turns it into VTEMP, about
6.9 mV/°C. trim_dac adds a 6-bit offset to op3 in steps of about 0.5 °C. An 8-bit SAR converter
digitises VTEMP against the 1.6 V reference VREFADC. It has a limiter that keeps VTEMP off the
thin devices while VCCD is off, bottom-plate sampling on a binary cap_mim_m3_1 array, a StrongARM
comparator and sar_ctrl, its control in SystemVerilog on sky130_fd_sc_hd. Each bottom plate samples
through a thick nfet_g5v0d10v5, whose gate swings to VDDA through the array's own level shifter,
beside a thin pfet_01v8 on VCCD, so the switch keeps its drive over the whole input range at VCCD
1.62 V and -40 °C.

```
 VDDA 3.0-3.6 V: thick-oxide g5v0d10v5, except M2                     |  VCCD 1.62-1.98 V: thin-oxide
 RSEL[2:0] ─LS─┐     ┌── op1 (folded cascode) ◄─ N2, VREF5            |
               ▼     │ PG                                             |   VREFADC 1.6 V
  ┌────────── ztc_core ───────────────┐                               |     │
  │ M1 thick ZTC diode ─► VREF5        │      vref_div ◄──────────────┼─────┤
  │ M2 thin ZTC diode ─► VREF18        │        │ VX        VCM ───────┼──┐  │
  │ R res_high_po, RSEL segments       │        ▼                      |  │  ▼
  │ Ms thick sense diode ─► VSENSE ─► op2 ─VSB─► op3 ─VTEMP─► sar_limiter ─► sar_dac ─TOP─► sar_comp ─┐
  │ start-up, mirrors, IB copies ──────┼─► trim_dac ─► op3 (Rf–Rg)   |          8b cap_mim ◄VCMS     │
  └────────────────────────────────────┘      ▲                       |      ▲ SAMPLE, B[7:0]  CMP_CLK │
 TRIM[5:0] ─LS────────────────────────────────┘                       |      └──── sar_ctrl (SV) ◄─────┘
                                                                      |   CLK, RST_N, START ─► DOUT[7:0], EOC
```

LS is lvlshift, from VCCD to VDDA. The blocks' ports, levels and budgets are in "Siatherm blocks:
ports, levels and budgets".

## 2. Pins

The macro's pins are listed below, in the order of the subcircuit siatherm (levels/siatherm.spice).

| pin | kind | meaning |
|---|---|---|
| VDDA, VSSA | supply | analog rail, 3.0 to 3.6 V, and ground; one substrate with the core rail's |
| VCCD | supply | core rail, 1.62 to 1.98 V |
| VREFADC | analog in | 1.6 V converter reference from the chip; draws about 4 µA |
| CLK | digital in | 32.768 kHz clock |
| RST_N | digital in | active-low asynchronous reset |
| START | digital in | a rising edge starts a conversion; any width from 20 ns, any CLK phase; a START every 15 CLK or more converts each time |
| RSEL[2:0] | static in, VCCD | core resistor R = R0 (1 + 0.04 (RSEL - 4)), mid code 4 |
| TRIM[5:0] | static in, VCCD | output offset, about 0.5 °C a step, mid code 32 |
| D7..D0 | digital out | the code, rising with temperature |
| EOC | digital out | high for one CLK when the code is new; D7..D0 change with its rise and are read at the CLK rising edge that ends it |
| VTEMP | analog out | sensor voltage, rising with temperature; besides the converter, gate loads only |
| VREF5, VREF18 | analog out | the ZTC voltages, at most 10 pF each and gate loads only |
| IBOUT | analog out | a copy of I/4, into a node between 0.5 V and VDDA - 1 V |

The RSEL and TRIM pins read as 0 while VCCD is off or below about 0.8 V. VREFADC reaches the array
only once VCCD passes 1.20 to 1.36 V.

## 3. Operating conditions

The macro is specified over the conditions below. The three sign-off corners pair them as the
table's last column gives.

| condition | minimum | typical | maximum |
|---|---|---|---|
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| VCCD | 1.62 V | 1.8 V | 1.98 V |
| VREFADC | | 1.6 V | |
| die temperature | -40 °C | 27 °C | 125 °C |
| CLK | | 32.768 kHz | |
| conversion rate | | 1 kS/s | 2.18 kS/s (START every 15 CLK) |

The corners are tt (typical devices, resistors and capacitors, 3.3 V, 1.8 V, 27 °C), ss_cold (ss
devices, high resistors and capacitors, 3.0 V, 1.62 V, -40 °C) and ff_hot (ff devices, low resistors
and capacitors, 3.6 V, 1.98 V, 125 °C). Benches that sweep temperature themselves sweep it at every
corner.

## 4. Electrical characteristics

Every figure below is from the fresh-clone CI run of 2026-12-23, 19:33-20:23 UTC, except sections 1 and 9, which follow the run of 2026-12-24 23:50 to 2026-12-25 00:24 UTC named in "Siatherm", section Results (`bash .ci/run`, which runs `signoff run signoff/siatherm.toml`), at the three corners of section 3. The typical figure is
the tt corner's (its median where a row has several temperatures or seeds), minimum and maximum
are over all corners, temperatures and seeds of the row. The source column says what was
simulated: the extracted core is ztc_core and op1 extracted from their layout with the other
blocks as schematics, the schematic is the blocks' SPICE alone, the model is the real-number
model, and the flow is sar_ctrl's routed layout timed by OpenROAD.

| parameter | condition | minimum | typical | maximum | unit | source |
|---|---|---|---|---|---|---|
| VTEMP slope | (VTEMP(125) - VTEMP(-40)) / 165 C, RSEL 4, TRIM 32 | 6.9 | 6.974 | 7.008 | mV/°C | extracted core |
| VTEMP, lowest | -40 to 125 C, TRIM 32 | 0.1292 | 0.2041 | 0.2726 | V | extracted core |
| VTEMP, highest | -40 to 125 C, TRIM 32 | 1.285 | 1.355 | 1.411 | V | extracted core |
| nonlinearity | endpoint line, 5 C steps | 1.064 | 1.112 | 1.126 | °C | extracted core |
| VREF5 drift | box method, mid codes | 40.78 | 40.78 | 53.71 | ppm/°C | extracted core |
| supply shift | VDDA 3.0 to 3.6 V, -40, 25, 125 C | 0.006811 | 0.01004 | 0.01721 | °C | extracted core |
| error after trim, VTEMP | 20 seeds, -40, 25, 125 C | 0.05261 | 0.3773 | 1.56 | °C | extracted core |
| error after trim, ideal code | 20 seeds, code centre | 0.4322 | 0.6875 | 1.697 | °C | extracted core |
| error after product trim, code | tt, 5 seeds, the macro's codes | 0.6875 | 0.6875 | 0.7796 | °C | extracted core |
| TRIM step drift | -40 to 125 C | 0.2231 | 0.2568 | 0.2909 | % | extracted core |
| code against the model | 3 conversions at 1 kS/s, -40, 25, 125 C | 0 | 0 | 1 | LSB | extracted core and model |
| code against the sampled VTEMP | 3 conversions, -40, 25, 125 C | 0 | 0 | 1 | LSB | extracted core |
| converter edge error | six edges, op3 driving | 0.2656 | 0.2968 | 0.3616 | LSB | schematic |
| converter code error | 20 seeds, five code centres | 0 | 0 | 5 | LSB | schematic |
| supply current, VDDA + VCCD | tt, converting at 1 kS/s, sar_ctrl's routed gates | 42.05 | 42.05 | 42.05 | µA | extracted core |
| core loop phase margin | RSEL 0, 4, 7, 10 pF on VREF5 and VREF18 | 63.72 | 65.88 | 65.88 | deg | extracted core |
| comparator offset, sigma | 20 seeds | 0.3026 | 0.3026 | 0.3026 | mV | schematic |
| sar_ctrl setup slack | after routing, slow and fast, 5 % derate | 3.977 | 3.977 | 3.977 | ns | flow |
| sar_ctrl hold slack | after routing, slow and fast, 5 % derate | 0.2064 | 0.2064 | 0.2064 | ns | flow |
| sar_ctrl routing violations | after detailed routing | 0 | 0 | 0 |  | flow |

Errors before trim are those of the same run's trim bench, TRIM 32, read through the nominal
transfer over 20 seeds. The largest is 2.96 °C at tt, 12.32 °C at ss_cold and 12.70 °C at
ff_hot; after trim it is 0.74, 1.09 and 1.56 °C. The product trim's full record gives, at tt over
18 seeds, 3.31 °C before trim and 0.78 °C after it, both in the code. The conversion itself is
listed below.

| parameter | value |
|---|---|
| resolution | 8 bits, LSB = VREFADC / 256 = 6.25 mV, about 0.9 °C |
| code | DOUT = floor(256 VTEMP / VREFADC), rising with temperature |
| conversion time | 12 to 13 CLK from START to EOC, 366 to 397 µs |
| sampling time | at least 6 CLK, 183 µs, and the whole idle time between conversions |
| sar_ctrl current from VCCD | 0.035 µA, in the supply current above (power bench of the flow's run) |
| VREFADC current | about 4 µA, reported apart from the supply current |


## 5. Transfer and errors

VTEMP rises nearly linearly with temperature at every corner. The curves below are the tempco
bench's sweeps of the same sign-off run as section 4, on nominal devices with the extracted
core, RSEL 4 and TRIM 32; python/siatherm/plots.py draws them from that run (`make plots`).

![VTEMP against temperature](vtemp.png)

The error curves read VTEMP back to temperature through the nominal transfer, the typical
corner's own curve (data/nominal-transfer.csv). Before trim ss_cold reads 10 to 11 °C cold and
ff_hot 8 to 10 °C warm, almost all of it an offset. After a one-point trim at 25 °C, in whole TRIM steps, what is left is
the slope and curvature unlike the nominal part's, and the code adds up to half an LSB of
quantisation (dotted): within 1 °C at every corner.

![errors before and after trim](error.png)

The errors over mismatch are in section 4. The code against temperature, the model's at 1 °C
steps from -40 to 125 °C with sar_ctrl converting, is "Siatherm model: code against temperature";
the converter's DNL and INL from the array's weights are "Siatherm model: converter linearity"; the
error after trim over 1,000 model parts is "Siatherm model: error after a one-point trim over model
parts"; and the product trim's full run is "Siatherm product trim: the full run".

## 6. Trim procedure

One trim at 25 °C sets TRIM so that the part's code crosses the nominal part's 25 °C code edge
where the nominal part does. The tester reads codes only, through the converter, never VTEMP, so
the comparator's offset cancels in the code. python/siatherm/trim.py does the search, and the
product_trim bench runs it on the transistor macro.

1. Hold the die at 25 °C with RSEL at 4 and TRIM at 32, and convert at least twice. The median
   code is the part's code before trim.
2. The target is the lower edge of the code nearest the nominal VTEMP(25 °C), taken from the
   nominal transfer (data/nominal-transfer.csv, the typical corner with nominal devices). Predict
   the first TRIM that reaches the edge from the code's distance to it and the nominal step of
   about 0.5 °C, set TRIM, and convert twice again.
3. Keep a bracket: below it the code stays under the edge, from its top up it reaches it. Each
   next TRIM is the one the last code predicts inside the bracket; after four predicted reads, or
   when a prediction falls outside the bracket, the search bisects. It ends when the bracket is
   one step wide.
4. The part crosses the edge half a step below the bracket's top. Program the TRIM that puts that
   crossing where the nominal part's lies, rounded to a whole step.

A part whose code stays under the edge at TRIM 63, or reaches it at TRIM 0, is beyond the trim's
reach, and the search stops with that error. The trim's own resolution is half a step, about
±0.25 °C, and reading the trimmed code at its centre adds quantisation of up to half an LSB,
about ±0.45 °C. After a TRIM change VTEMP settles within 1 µV in 60 µs; the bench converts
146 µs after the change.

## 7. Converter timing

A conversion is counted in CLK rising edges from the edge at which sar_ctrl sees the synchronised
START (edge 0). START is captured by a flop of its own and passed through two flops on CLK, so edge
0 comes two to three CLK after START's rising edge. The sequence is below.

| CLK edge | what happens |
|---|---|
| 0 | the conversion starts; SAMPLE is already high and the bottom plates track VTEMP |
| 1 | B takes 0x80, the first trial code, while SAMPLE holds the bit switches off |
| 2 | SAMPLE falls; the trial of bit 7 starts with B already valid |
| 2.5 to 9.5 | CMP_CLK rises at each CLK fall; sar_comp decides one bit a CLK, MSB first |
| 10 | D7..D0 take the finished code, EOC rises and SAMPLE rises |
| 11 | EOC falls; the converter is idle |
| 12 | B clears, a CLK after the bit switches opened |

SAMPLE stays high while the converter is idle, so the array tracks VTEMP between conversions and its
top plate never floats. A conversion samples VTEMP for at least six CLK (183 µs), from edge 10 of
the conversion before to edge 2, and for the whole idle time at a lower rate. A conversion takes 12
to 13 CLK from START to EOC, 366 to 397 µs. START edges during a conversion are ignored. A START
every 15 CLK or more converts each time, at any CLK phase; at 14 CLK a START that rises at or just
after a CLK rising edge, as from a host clocked by CLK, is ignored. RST_N low clears every register
at once and keeps SAMPLE high, so the array tracks VTEMP for as long as reset lasts. A reset that
lands tens of nanoseconds before a CLK rising edge during a conversion overstresses sar_dac
(section 9, item 1).

D7..D0 and EOC change together at CLK rising edge 10. A host clocked by CLK reads D7..D0 at the next
rising edge, edge 11, where it also samples EOC high; D7..D0 then hold the code until edge 10 of
the next conversion, so a host may also read them at any time after EOC falls.

## 8. Layout of the drawn core

ztc_core and op1 are drawn by the Magic Tcl scripts layout/ztc_core.tcl and layout/op1.tcl
(`make layout`), which place the kit's device PCells and draw the wiring. Every bench of the macro
simulates their capacitance-only extraction. The two blocks are listed below; "Siatherm blocks:
ports, levels and budgets", section 7, gives their rows and matching in full.

| block | size | matching |
|---|---|---|
| ztc_core | 187 x 150 µm | R's 28 units in one row between dummies, the switched units placed symmetrically; M1's four units symmetric about its bias copy; the PMOS mirror's M1, R-M2 and Ms units interdigitated on one centroid; M2 in its own p-tap ring away from the thick-oxide area |
| op1 | 98 x 90 µm | six rows, the input pair and the NMOS mirror ABBA between end dummies, the PMOS folding sources common-centroid |

![ztc_core](ztc_core.png)

![op1](op1.png)

In the same fresh-clone CI run of 2026-12-23, 19:33-20:23 UTC (`bash .ci/run`, which runs `signoff run signoff/siatherm.toml`), the drawn blocks' own configurations, signoff/ztc_core.toml and signoff/op1.toml, gave SIGNOFF PASS: DRC clean, LVS matched and their own rows met.

The rest of the macro is simulated as schematics with estimated wire loads of 0.1 fF a
micrometre of expected route; sar_ctrl's routed layout comes from the OpenROAD flow (its slack and
violations are in section 4), and the macro's own floorplan is not drawn.

## 9. What is not met

The items below are not met, or not yet built, in plain words. Items 1 to 3 stand in
signoff/pending, which every full run prints; the crossings of item 2 are run outside CI. Item 4
lies beyond the specification's rows.

1. In ordinary conversions a thin device of sar_dac sees more than the 1.98 V bound at every corner,
   most for inputs below 0.8 V (die below about 45 °C). The trial that drops bit 7 pulls TOP down
   within nanoseconds, and the bottom plates follow it below ground under thin gates held at VCCD.
   The guard with its input moved to 0.70 V reads 2.297 V at tt, 2.200 V at ss_cold and 2.350 V at
   ff_hot ("Siatherm design notes", item 113). The guard's own run at 1.41 V exceeds the bound at
   ff_hot only, with 2.0223 V over the run, 2.0076 V as the trials start and 2.0103 V in a reset
   after a conversion (rows converter_thin_whole_run, converter_thin_at_start and
   converter_thin_in_reset). A reset that lands 30 ns before a CLK rising edge in a conversion
   clears B while the bit switches still conduct: TOP falls to -0.355 V at tt and -0.366 V at
   ss_cold, and a thin device sees 2.190 and 2.260 V (item 116); the guard's one reset lands at a
   phase that misses it. Three attempts are recorded in items 88 to 90.
2. At two crossings of R's corner against the devices', ff devices with high resistors and
   capacitors and ss devices with low ones, both at 3.0 V and 1.62 V with RSEL 4, the part fails the
   rows below. These are not sign-off corners. A one-point trim cannot mend it, since the part lies
   beyond TRIM's reach, and every row of the trim and product trim benches fails there. The figures
   are from the tempco, trim and product trim benches on signoff/crossings.toml, run outside CI
   ("Siatherm design notes", items 45 and 114).

   | crossing | VTEMP window | VREF5 drift | one-point trim at 25 °C (limit ±3 °C) |
   |---|---|---|---|
   | ff devices, high resistors | up to 1.536 V (limit 1.5 V) | 261 ppm/°C (limit 250) | at TRIM 0 VTEMP still reads 5.2 °C warm, 10.4 steps; the code is 110 against the edge of code 104 |
   | ss devices, low resistors | down to 0.066 V (limit 0.1 V) | 321 ppm/°C (limit 250) | at TRIM 63 VTEMP still reads 7.3 °C cold, 14.4 steps; the code is 96 against the edge of code 104 |

   At the first crossing the core current is 2.89 µA at 25 °C, under the 3 µA of its window. RSEL
   re-centres R: RSEL 0 meets every tempco row at the first crossing, and RSEL 7 brings the second's
   drift to 196 ppm/°C, though its lowest VTEMP is still 0.091 V at TRIM 32. The trim does not set
   RSEL.
3. The product trim's full run of 20 seeds at each corner waits for the converter drawn and
   extracted; its record holds 22 of 60 runs of an earlier converter, all 18 finished tt runs
   within 2 °C after trim. CI runs the product trim over two seeds at every corner.
4. The converter, the other blocks and the macro's floorplan are not drawn; only ztc_core and op1
   are drawn and extracted.
