# Siatherm

Siatherm is an on-die temperature sensor macro for SKY130 (sky130A): it converts die temperature
from -40 to 125 °C into an 8-bit code, rising with temperature, to within ±3 °C after one trim at
25 °C. The analog rail VDDA is 3.0 to 3.6 V; the converter and logic run on the chip's 1.8 V ±10 %
core rail VCCD. The sensor is a double zero-temperature-coefficient (DZTC) core: a thick-oxide
nfet_g5v0d10v5 and a thin-oxide nfet_01v8, each diode-connected at its own ZTC bias, set a
temperature-stable current through a res_high_po resistor, and a thick sense diode on a copy of
that current gives the sensing voltage. A buffer and a gain stage of like resistors turn it into
VTEMP (about 7 mV/°C, 0.1-1.5 V), which an 8-bit SAR converter (bottom-plate sampling through thick switches driven from VDDA, binary
MIM array, StrongARM comparator, SystemVerilog control) digitises against a 1.6 V reference.

The chain is built in transistors; ztc_core and op1 are drawn in Magic Tcl, DRC clean and LVS
matched, and every bench simulates their capacitance-only extraction. sar_ctrl goes through the
stock OpenROAD flow, and its routed netlist runs at transistor level in the power bench. A
real-number SystemVerilog model, whose parameters its own benches measure at each corner and
which ships as one committed parameter file a corner, is held to the transistor chain's codes, and the product's one-point trim in Python reads a part's
codes at 25 °C and sets TRIM. The datasheet is "Siatherm datasheet".

## Block diagram

```
 VDDA 3.0-3.6 V: thick-oxide g5v0d10v5, except M2                     |  VCCD 1.62-1.98 V: thin-oxide
 RSEL[2:0] ─LS─┐     ┌── op1 (folded cascode) ◄─ N2, VREF5            |
               ▼     │ PG                                             |   VREFADC 1.6 V (bench)
  ┌────────── ztc_core ───────────────┐                               |     │
  │ M1 thick ZTC diode ─► VREF5        │      vref_div ◄──────────────┼─────┤ (two res_high_po strings)
  │ M2 thin ZTC diode ─► VREF18        │        │ VX        VCM ───────┼──┐  │
  │ R res_high_po, RSEL segments       │        ▼                      |  │  ▼
  │ Ms thick sense diode ─► VSENSE ─► op2 ─VSB─► op3 ─VTEMP─► sar_limiter ─► sar_dac ─TOP─► sar_comp ─┐
  │ start-up, mirrors, IB copies ──────┼─► trim_dac ─► op3 (Rf–Rg)   |          8b cap_mim ◄VCMS     │
  └────────────────────────────────────┘      ▲                       |      ▲ SAMPLE, B[7:0]  CMP_CLK │
 TRIM[5:0] ─LS────────────────────────────────┘                       |      └──── sar_ctrl (SV) ◄─────┘
                                                                      |   CLK, RST_N, START ─► DOUT[7:0], EOC
```
LS = lvlshift, VCCD to VDDA. Ports, levels and budgets of every block: "Siatherm blocks: ports, levels and budgets".

## Pins (level `siatherm`, levels/siatherm.spice)

| pin | kind | meaning |
|---|---|---|
| VDDA, VSSA | supply | analog rail 3.0-3.6 V; ground, one substrate with the core rail's |
| VCCD | supply | core rail 1.62-1.98 V |
| VREFADC | analog in | 1.6 V converter reference from the chip; draws about 4 µA (two divider strings) |
| CLK, RST_N | digital in | 32.768 kHz clock; active-low asynchronous reset |
| START | digital in | a rising edge starts a conversion; any width from 20 ns and any CLK phase (captured and synchronised); edges during a conversion are ignored; one a millisecond is 1 kS/s, and a START every 15 CLK or more converts each time |
| D7..D0, EOC | digital out | the code, rising with temperature; EOC high for one CLK when it is new, 12-13 CLK after START (sar_ctrl testbench). Both change at one CLK rising edge: read D7..D0 at the next rising edge, where EOC falls, or at any time before the next conversion's EOC |
| TRIM[5:0] | static in, VCCD | output offset, 0.5 °C a step, mid code 32 |
| RSEL[2:0] | static in, VCCD | core resistor R = R0 (1 + 0.04 (RSEL - 4)), mid code 4 |
| VTEMP | analog out | sensor output, rising with temperature; besides the converter, gate loads only |
| VREF5, VREF18, IBOUT | analog out | the ZTC voltages and a copy of I/4, for a later process monitor; VREF5 and VREF18 take at most 10 pF each, gate loads only |

The RSEL and TRIM pins reset to 0 while VCCD is off or falls below about 0.8 V.

## Results

Figures of the full sign-off run on a fresh clone of 1c94673, 2026-12-24 23:50 to 2026-12-25 00:24 UTC
(`bash .ci/run`, 34 minutes on 8 cores and 200 core-minutes of processor time; its report is
build/signoff/siatherm/report.json, not committed). Verdict: **SIGNOFF OPEN**, not signed off:
every failing row stands in `signoff/pending`, and the planted faults are caught (3 of 3). The
drawn blocks' own configurations, signoff/ztc_core.toml and signoff/op1.toml, gave SIGNOFF PASS
in the same run. Every bench simulates the extracted ztc_core and op1 and the other cells'
schematics. The 200 core-minutes exceed the aim of 180, which stands in `signoff/pending`.

The specification's rows are listed below, worst over the corners.

| specification row | limit | worst (corner) | verdict |
|---|---|---|---|
| slope | >= 6 mV/C | 6.90036 mV/C (ff_hot) | met |
| window, lowest VTEMP | >= 0.1 V | 0.12918 V (ss_cold) | met |
| window, highest VTEMP | <= 1.5 V | 1.41113 V (ff_hot) | met |
| nonlinearity | <= 1.5 C | 1.12551 C (ff_hot) | met |
| trim error, 20 seeds, every corner | <= 3 C | 1.55965 C (ff_hot sample 18) | met, stretch 2 C met |
| ZTC drift of VREF5 | <= 250 ppm/C | 53.7059 ppm/C (ff_hot) | met, stretch 120 met |
| supply, 3.0 to 3.6 V | <= 1 C | 0.0172072 C (tt temp=125) | met |
| chain against the model | <= 1 LSB | 1 LSB (tt temp=125) | met |
| supply current, tt, converting | <= 120 uA | 42.0624 uA (tt) | met |

The main function converts: the locked rows conversion_tt and conversion hold each code within
1 LSB of the ideal quantisation of the VTEMP it sampled (worst 1 LSB, ff_hot at 125 C). The
other rows of the same run are listed below.

| row | bound | worst figure | verdict |
|---|---|---|---|
| core loop phase margin, RSEL 0/4/7 and pins loaded | >= 45 deg (60 at tt) | 63.7219 deg (ss_cold); 70.6514 deg at tt | met |
| thin side above VCCD while VCCD ramps | <= 0.1 V | 0.0587636 V (ff_hot) | met |
| TRIM step drift, -40 to 125 C | <= 1 % | 0.290287 % (ss_cold) | met |
| code's shift per mV of VREFADC | <= 0.35 LSB/mV | 0.329866 LSB/mV (ss_cold temp=-40) | met |
| product trim on the macro's codes, 2 seeds at every corner | <= 3 C (stretch 2 C) | 1.6974 C (ff_hot sample 2) | met, stretch met |
| converter edges in situ | <= 0.5 LSB | 0.3912 LSB (ff_hot) | met |
| converter codes, 20 seeds, every corner | <= 1 LSB | 1 LSB (ff_hot sample 10) | met |
| sampling shortfall, plates from 0 V and 1.6 V | <= 0.25 LSB | 0.00924 LSB (tt) | met |
| phase gap at SAMPLE's fall | >= 3 ns | 10.8566 ns (ff_hot) | met |
| thin devices at the start of trials / in reset / whole run | <= 1.98 V | 2.0076 / 2.0103 / 2.0223 V (ff_hot) | pending |
| sar_ctrl testbench, RTL / routed netlist | 0 failures | 0 (tt) / 0 (tt) | met |
| sar_ctrl setup / hold slack after routing | >= 0 ns | 3.9763 ns (tt) / 0.2084 ns (tt) | met |
| sar_ctrl routing violations | 0 | 0 (tt) | met |

What is not met is listed in "Siatherm datasheet", section 9, and in `signoff/pending`. In ordinary
conversions a thin device of sar_dac exceeds 1.98 V at every corner, most for inputs below 0.8 V
(die below about 45 °C); the guard's run at 1.41 V, which the rows above judge, exceeds it at ff_hot
only. A reset 30 ns before a CLK rise in a conversion pulls TOP below ground at tt and ss_cold, a
phase that the guard's one reset misses. At the crossings of R's corner against the devices', run
outside CI, VTEMP's window and VREF5's drift miss at RSEL 4, and the part lies beyond TRIM's reach.

The product trim's full run, 20 seeds at every corner, is `make product-trim-full` ("Siatherm
product trim: the full run"); CI runs two seeds at every corner. The record in the tree holds 22
of its 60 runs, on an earlier converter; the full run waits for the converter drawn and
extracted. The chain keeps sar_ctrl under d_cosim; the power bench runs the routed gates at
transistor level over one conversion period, about 11 minutes.

## Commands

The main job, three conversions of the typical chain at 25 °C at 1 kS/s against the model's codes
(it prints the codes, the model's codes and code_err_lsb):

    make run

The tests: pytest of the Python extraction and the product trim, sar_ctrl's Icarus testbench, the
model's self-checking testbench around sar_ctrl, and the check that the committed nominal transfer
still matches the circuit:

    make test

One bench at one corner while designing, and the whole sign-off:

    make bench BENCH=tempco CORNER=ss_cold
    make signoff

The other targets are listed below.

| target | what it does |
|---|---|
| `make layout`, `make layout-png` | draws ztc_core and op1 into build/layout/, and their pictures doc/ztc_core.png and doc/op1.png |
| `make flow`, `make flow-netlist`, `make flow-test` | sar_ctrl through ORFS into build/flow/work; regenerates levels/sar_ctrl_gates.spice from it; the testbench on the routed netlist |
| `make model-params` | model/params-tt.txt, params-ss_cold.txt and params-ff_hot.txt from the model benches (model_afe, model_converter) at each corner; `MODEL_CORNERS=tt` for one |
| `make model-transfer`, `make model-linearity`, `make model-parts` | the model's records: doc/model-transfer.md, doc/model-linearity.md, doc/model-parts.md |
| `make product-trim`, `make product-trim-full` | the product trim at one corner, and its full run of 20 seeds at every corner into doc/product-trim.md |
| `make plots` | doc/vtemp.png, doc/vref.png and doc/error.png from the last sign-off run |
| `make ztc`, `make nominal` | the ZTC sweep ("ZTC sweep of the Siatherm core") and the nominal transfer |

CI runs `.ci/run`: it installs what it uses, runs `make test`, draws the core, runs `signoff run`
on signoff/ztc_core.toml, signoff/op1.toml and signoff/siatherm.toml, and prints `signoff/pending`.
On a fresh clone it took 34 minutes on 8 cores and 200 core-minutes (2026-12-25), within 40 minutes and over the aim of 180 core-minutes.

## Tools

The project needs ngspice 45 (with XSPICE's d_cosim and Icarus's ivlng), Icarus Verilog, Yosys,
Magic, Netgen, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (platform sky130hd), Python 3
with NumPy and pytest (matplotlib for `make plots`), the sky130A kit under `PDK_ROOT`, and
`signoff`, the sign-off tool that judges the specification's rows (`signoff run
signoff/siatherm.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE with the reasons for its sizes |
| levels/ | the levels above the cells: afe, siatherm, sar_ctrl's co-simulation wrapper and its routed gates (generated) |
| benches/ | ngspice decks and command benches (trim, chain, product trim, converter), one a row or a budget |
| rtl/ | sar_ctrl in SystemVerilog and its testbench; mk/rtl.mk builds them |
| model/ | the real-number model, its runner and self-checking testbench, the parameters of each corner (generated) |
| flow/ | sar_ctrl's ORFS configuration, constraints, run script, flow bench and SPICE netlister |
| python/siatherm | the ZTC sweep, the extraction of the rows' figures, the nominal transfer, the product trim, the model's parameters |
| signoff/ | the sign-off configuration, the locked limits (a copy), the pending list |
| layout/ | the Magic Tcl scripts of the drawn core and the picture script |
| tests/ | pytest of the Python extraction, its committed cases, and the planted faults |
| doc/ | the datasheet, blocks and pins, the ZTC table, the model's and trim's records, design notes, the review table (design_review.rst) |
| data/ | the nominal transfer (generated) |
