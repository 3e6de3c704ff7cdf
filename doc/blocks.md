# Siatherm blocks: ports, levels and budgets

The interface of every leaf block in cells/, one subcircuit a file, as the levels in levels/ wire
them. Port order is the subcircuit's. Levels are the benches' (tempco, op1_loop, full sign-off run of 2026-12-23) where they exist, else
the architecture plan's ("Levels"); budgets are the plan's ("Budgets"), typical, while converting.

Supplies: VDDA 3.0-3.6 V (thick-oxide g5v0d10v5 devices only, except the thin ZTC diode M2), VCCD
1.62-1.98 V (thin-oxide 1.8 V devices), VSSA and VSSD are one substrate (0 V). VREFADC is a 1.6 V
bench reference.

## Bias distribution
ztc_core sources its temperature-stable current I (3.8 uA at tt) through cascoded pfet_g5v0d10v5
mirrors. Each op amp takes a bias current of I/4 = 0.95 uA *sourced into* its `IB` pin from VDDA by
the core; the op amp sinks it in an nfet_g5v0d10v5 diode to VSSA (IB sits at one thick NMOS Vgs,
0.7-1.2 V) and mirrors it as it needs. A bench replaces the core with an ideal 1 uA source from
VDDA into IB. trim_dac takes its reference current (about 0.22 uA) the same way at `ITR`.

## Analog front end (VDDA)

| block | ports | levels | budget |
|---|---|---|---|
| ztc_core | VDDA VSSA PG N2 VREF5 VREF18 VSENSE IBOUT IB1 IB2 IB3 ITR RS0 RS1 RS2 RS0B RS1B RS2B | PG: mirror gate driven by op1; VREF5 1.30-1.37 V, VREF18 0.78-0.84 V, VSENSE 0.50-0.83 V falling 1.75 mV/C; RSx/RSxB VDDA-level selects | its branches: 2 I, I/4 for Ms, three I/4 bias copies, I/4 for IBOUT and for PCAS, 0.22 uA for ITR (not measured apart; the whole macro's current is the power bench's) |
| op1 | VDDA VSSA INP INN OUT IB | INP = N2, INN = VREF5 (about 1.33 V), OUT = PG (about VDDA - 1.2 V) | 8 uA |
| op2 | VDDA VSSA INP INN OUT IB | unity buffer of VSENSE (0.3-1.2 V range), OUT = VSB | 10 uA |
| op3 | VDDA VSSA VX VSB INV OUT IB | VTEMP = (1 + G) VX - G VSB + I_TRIM Rf, G = Rf/Rg = 4 (2 and 8 like units); INV is the Rf-Rg node where trim_dac sinks I_TRIM; OUT = VTEMP 0.1-1.5 V into sar_limiter and sar_dac (about 10 pF while sampling) | 20 uA with Rf-Rg |
| vref_div | VREFADC VSSA VX VCM | two strings: VX = VREFADC x 53/128 = 0.6625 V, VCM = VREFADC/2 = 0.8 V | 3.9 uA from VREFADC (limit 5), reported apart |
| trim_dac | VDDA VSSA ITR T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B OUT DUMP | sinks I_TRIM = TRIM x I_U (I_U = ITR/16, 13.7 nA; a step is 3.6 mV) from OUT (op3's INV), the rest of 63 I_U into DUMP (VDDA); Tx/TxB VDDA-level | 0.22 uA + 63 I_U, about 1.1 uA by those currents (not measured apart) |
| lvlshift | VDDA VCCD VSSA A Y YB | A at VCCD level; Y = A and YB = not A at VDDA level; no static current; Y low while VCCD is off | nine copies, 1 uA in all |

## Converter (VCCD, VREFADC)

| block | ports | levels | budget |
|---|---|---|---|
| sar_limiter | VDDA VCCD VSSA IN OUT | IN = VTEMP (VDDA side); OUT = VTEMP_L, thin side, never above VCCD, cut off while VCCD is off | 1 uA |
| sar_dac | VCCD VSSD VREFADC VIN VCM SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 TOP VCMS | VIN = VTEMP_L; SAMPLE high: bottom plates on VIN, top plate and VCMS on VCM; SAMPLE low: bottom plate i on VREFADC when Bi is high, else on VSSD. TOP and VCMS go to sar_comp | 2 uA |
| sar_comp | VCCD VSSD INP INN CLK OUT | INP = VCMS, INN = TOP; on CLK rising OUT goes high when INP > INN and holds until the next rising edge | 2 uA |
| sar_ctrl (rtl/, SystemVerilog; in the chain under d_cosim) | CLK RST_N START CMP -> SAMPLE CMP_CLK B[7:0] DOUT[7:0] EOC | CMP high: the input is above the trial level, the bit is kept | 3 uA at 32.768 kHz |

The code is DOUT = floor(256 x VTEMP / VREFADC), rising with temperature; one LSB is 6.25 mV.
