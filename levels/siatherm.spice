* siatherm: the whole macro (architecture plan, "Signal chain" and "Pins"): the analog front end,
* the converter's limiter, capacitor array and comparator, and sar_ctrl. A level, not a leaf cell:
* decks .include it, with levels/afe.spice and levels/sar_ctrl_cosim.spice (sar_ctrl runs under
* d_cosim until its synthesised netlist joins at transistor level).
* Ports:
*   VDDA VCCD VSSA   rails; VSSD is VSSA (one substrate)
*   VREFADC          1.6 V converter reference (bench), <= 5 uA
*   CLK RST_N START  32.768 kHz clock, active-low reset, a rising edge starts a conversion
*   RSEL0-2 TRIM0-5  static pins (VCCD levels)
*   D7-D0 EOC        code, rising with temperature; EOC high for one CLK when it is new
*   VTEMP VREF5 VREF18 IBOUT  analog outputs
.subckt siatherm VDDA VCCD VSSA VREFADC CLK RST_N START RSEL0 RSEL1 RSEL2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 D7 D6 D5 D4 D3 D2 D1 D0 EOC VTEMP VREF5 VREF18 IBOUT
XAFE VDDA VCCD VSSA VREFADC RSEL0 RSEL1 RSEL2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ VTEMP VCM VREF5 VREF18 IBOUT afe
* VTEMP to the thin side only below VCCD (design review R5)
XLIM VDDA VCCD VSSA VTEMP VTL sar_limiter
XDAC VCCD VSSA VREFADC VTL VCM SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 TOP VCMS sar_dac
XCMP VCCD VSSA VCMS TOP CMP_CLK CMP sar_comp
XCTRL VCCD VSSA CLK RST_N START CMP SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC sar_ctrl_cosim
.ends siatherm
