* ============================================================================
* siatherm: the whole macro, front end, converter and control
* ============================================================================
* Levels, not leaf cells: decks .include this file with levels/afe.spice and
* levels/sar_ctrl_cosim.spice (sar_ctrl runs under d_cosim until its synthesised netlist joins at
* transistor level). VSSD is VSSA: one substrate. The converter is a level of its own, so that its
* benches simulate the same blocks and wires as the macro.

* ---- converter: limiter, array, comparator and control ----
.subckt converter VDDA VCCD VSSA VREFADC VTEMP VCM CLK RST_N START D7 D6 D5 D4 D3 D2 D1 D0 EOC
* VTEMP reaches the thin side only below VCCD
XLIM  VDDA VCCD VSSA VTEMP VTL sar_limiter
XDAC  VDDA VCCD VSSA VREFADC VTL VCM SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 TOP VCMS sar_dac
XCMP  VCCD VSSA VCMS TOP CMP_CLK CMP sar_comp
XCTRL VCCD VSSA CLK RST_N START CMP SAMPLE CMP_CLK B7 B6 B5 B4 B3 B2 B1 B0
+ D7 D6 D5 D4 D3 D2 D1 D0 EOC sar_ctrl_cosim

* wire loads between the blocks, 0.1 fF/um of estimated route
CWVTEMP  VTEMP   VSSA 10f
CWVTL    VTL     VSSA 15f
CWVCM    VCM     VSSA 40f
CWTOP    TOP     VSSA 5f
CWVCMS   VCMS    VSSA 5f
* logic between sar_ctrl and the blocks, 200-300 um
CWCMP    CMP     VSSA 20f
CWCMPCLK CMP_CLK VSSA 25f
CWSAMPLE SAMPLE  VSSA 30f
CWB7     B7      VSSA 30f
CWB6     B6      VSSA 30f
CWB5     B5      VSSA 30f
CWB4     B4      VSSA 30f
CWB3     B3      VSSA 30f
CWB2     B2      VSSA 30f
CWB1     B1      VSSA 30f
CWB0     B0      VSSA 30f
.ends converter

* ---- the macro ----
.subckt siatherm VDDA VCCD VSSA VREFADC CLK RST_N START RSEL0 RSEL1 RSEL2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 D7 D6 D5 D4 D3 D2 D1 D0 EOC VTEMP VREF5 VREF18 IBOUT
XAFE VDDA VCCD VSSA VREFADC RSEL0 RSEL1 RSEL2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ VTEMP VCM VREF5 VREF18 IBOUT afe
XCONV VDDA VCCD VSSA VREFADC VTEMP VCM CLK RST_N START D7 D6 D5 D4 D3 D2 D1 D0 EOC converter
.ends siatherm
