# Siatherm

Siatherm is an on-die temperature sensor macro for SKY130 (sky130A): it converts die temperature
from -40 to 125 °C into an 8-bit code, rising with temperature, to within ±3 °C after one trim at
25 °C. The analog rail VDDA is 3.0 to 3.6 V; the converter and logic run on the chip's 1.8 V ±10 %
core rail VCCD. The sensor is a double zero-temperature-coefficient (DZTC) core: a thick-oxide
nfet_g5v0d10v5 and a thin-oxide nfet_01v8, each diode-connected at its own ZTC bias, set a
temperature-stable current through a res_high_po resistor, and a thick sense diode on a copy of
that current gives the sensing voltage. A buffer and a gain stage of like resistors turn it into
VTEMP (about 7 mV/°C, 0.1-1.5 V), which an 8-bit SAR converter (transmission-gate sampling, binary
MIM array, StrongARM comparator, SystemVerilog control) digitises against a 1.6 V reference.

This is the first cut of the whole chain in transistors (issue 2). The drawn and extracted core, the
real-number model, the product's Python trim, sar_ctrl's place-and-route flow and the datasheet
are not built yet: they stand in `signoff/pending` with every row still unmet.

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
  │ start-up, mirrors, IB copies ──────┼─► trim_dac ─► op3 (Rf–Rg)   |      TG, 8b cap_mim ◄VCMS     │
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
| START | digital in | a rising edge starts a conversion; any width from 20 ns and any CLK phase (captured and synchronised); edges during a conversion are ignored; one a millisecond is 1 kS/s |
| D7..D0, EOC | digital out | the code, rising with temperature; EOC high for one CLK when it is new, 13-14 CLK after START (sar_cosim bench) |
| TRIM[5:0] | static in, VCCD | output offset, 0.5 °C a step, mid code 32 |
| RSEL[2:0] | static in, VCCD | core resistor R = R0 (1 + 0.04 (RSEL - 4)), mid code 4 |
| VTEMP | analog out | sensor output, rising with temperature |
| VREF5, VREF18, IBOUT | analog out | the ZTC voltages and a copy of I/4, for a later process monitor |

## Results

Figures of the full sign-off run of 2026-12-23, 06:54-07:11 UTC (`signoff run signoff/siatherm.toml`,
16 min on 8 cores; its report is build/signoff/siatherm/report.json, not committed). Verdict:
**SIGNOFF OPEN**, not signed off: every failing row stands in `signoff/pending`. Every row was
simulated on the schematic (no layout is drawn yet); "worst" is the worst corner and, where the
row has them, temperature and mismatch sample.

| specification row | limit | worst figure (corner) | range over the corners | verdict |
|---|---|---|---|---|
| slope | >= 6 mV/°C | 6.954 mV/°C (ff_hot) | 6.954-7.068 | met (schematic) |
| window, lowest VTEMP | >= 0.1 V | 0.137 V (ss_cold) | 0.137-0.266 | met (schematic) |
| window, highest VTEMP | <= 1.5 V | 1.414 V (ff_hot) | 1.303-1.414 | met (schematic) |
| nonlinearity | <= 1.5 °C | 1.125 °C (ff_hot) | 1.062-1.125 | met (schematic) |
| trim error, 20 seeds, every corner | <= 3 °C | 2.08 °C (ss_cold, sample 15) | 0.08-2.08 over 60 runs | met |
| trim error, stretch | <= 2 °C | 2.08 °C | 2 of 60 runs above 2 °C | stretch missed (a stretch row gates nothing) |
| ZTC drift of VREF5 | <= 250 ppm/°C | 51.6 ppm/°C (tt) | 44.9-51.6 | met (schematic) |
| ZTC drift, stretch | <= 120 ppm/°C | 51.6 ppm/°C | | stretch met |
| supply, 3.0 to 3.6 V | <= 1 °C | 0.020 °C (ff_hot, 125 °C) | 0.013-0.020 over 9 runs | met |
| chain against the model | <= 1 LSB | no figure: the model is not built | | pending |
| supply current, tt, converting | <= 120 µA | 40.4 µA (VDDA 40.2, VCCD 0.26; VREFADC 4.0 apart) | | met |

The chain converts: three conversions at 1 kS/s at each of -40, 25 and 125 °C give codes 32, 104
and 218 at tt, each within 1 LSB of the ideal quantisation of the VTEMP it sampled at every corner
(project row chain_ideal, worst 1 LSB at ff_hot, 25 °C). This is not the model agreement row,
which stays pending until the real-number model exists. One chain run (three conversions, one
temperature) takes about 60 s.

| project row (the plan's budgets, the review) | bound | worst figure | verdict |
|---|---|---|---|
| core loop phase margin, RSEL 0/4/7 | >= 45 deg (60 at tt) | 69.9 deg (ss_cold); 74.7 at tt | met |
| op1 gain | >= 60 dB | 72.9 dB (ff_hot) | met |
| op2 gain / phase margin / offset sigma | >= 70 dB / >= 60 deg / <= 1 mV | 91.5 dB / 63.2 deg / 0.50 mV | met |
| op3 settling / phase margin | <= 61 us / >= 45 deg | 10.2 us / 66.5 deg | met |
| start-up: ramps, both orders, dip, .ic stuck states at RSEL 0/4/7 | alive | alive in every run, every corner | met |
| control run without the start-up | stays dead | dead at every corner | met |
| thin-oxide M2 | <= 1.8 V | 0.92 V | met |
| thin side of sar_limiter | <= 1.98 V | 1.98 V (limiter bench, ff_hot, VCCD 1.98 V) | met |
| thin side above VCCD | <= 0.1 V | 0.80 V for about 1 us during a 1 us VCCD ramp (ss_cold) | pending |
| VREFADC current while VCCD is off | <= 5 µA | 4.5 µA (ff_hot; the divider's own) | met |
| start-up residual current | <= 100 nA | 55 nA (ff_hot) | met |
| comparator offset sigma / resolution / noise | <= 0.5 mV / <= 7.6 us / <= 0.2 LSB | 0.30 mV / 204 ns / 0.007 LSB | met |
| DAC settling / droop at 125 °C | <= 0.25 / <= 0.2 LSB | 0.002 / 0.030 LSB | met |
| decoded ideal code after trim (issue 4, case 1) | <= 3 °C | 2.38 °C (ff_hot, sample 8) | met |
| sar_ctrl testbench / co-simulation | 0 failures / 0 LSB | 0 of 152 cases / 0 LSB | met |

The curves of that run: doc/vtemp.png (VTEMP at the three corners) and doc/vref.png (VREF5,
VREF18, VSENSE), drawn by `make plots` (python/siatherm/plots.py).

## Commands

The main job, one conversion run of the typical chain at 25 °C (three conversions at 1 kS/s; it
prints the sampled VTEMP and the codes):

    make run

The tests (pytest of the Python extraction, sar_ctrl's Icarus testbench, and the check that the
committed nominal transfer still matches the circuit):

    make test

One bench at one corner while designing, and the whole sign-off:

    make bench BENCH=tempco CORNER=ss_cold
    make signoff

`make rtl` builds sar_ctrl's Icarus image for the co-simulation; `make ztc` regenerates the ZTC
sweep ("ZTC sweep of the Siatherm core") and `make nominal` the nominal transfer.
CI runs `.ci/run`: it installs what it uses, runs `make test`, then `signoff run` and prints
`signoff/pending`. On a fresh clone with 8 cores it took 16.8 minutes (2026-12-23), with the
same figures as the run above.

## Tools

The project needs ngspice 45 (with XSPICE's d_cosim and Icarus's ivlng), Icarus Verilog, Yosys,
Python 3 with NumPy and pytest, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off tool
that judges the specification's rows (`signoff run signoff/siatherm.toml`). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list, which is not a sign-off.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE with the reasons for its sizes |
| levels/ | the levels above the cells: afe, siatherm, and sar_ctrl's co-simulation wrapper |
| benches/ | ngspice decks and the trim command bench, one a row or a budget |
| rtl/ | sar_ctrl in SystemVerilog and its testbench; mk/rtl.mk builds them |
| python/siatherm | the ZTC sweep, the extraction of the rows' figures, the nominal transfer |
| signoff/ | the sign-off configuration, the locked limits (a copy), the pending list |
| doc/ | blocks and pins, the ZTC table, design notes, the review table |
| data/ | the nominal transfer (generated) |
