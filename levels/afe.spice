* afe: Siatherm's analog front end (architecture plan, "Signal chain"): the double-ZTC core with
* op1, the buffer op2, the gain stage op3 with its trim, the reference divider and the level
* shifters of the static RSEL and TRIM pins. A level, not a leaf cell: decks .include it.
* Ports:
*   VDDA VCCD VSSA   rails (3.0-3.6 V, 1.62-1.98 V, ground)
*   VREFADC          1.6 V converter reference; feeds vref_div (VX, VCM)
*   RSEL0-2 TRIM0-5  static VCCD-level pins: R = R0 (1 + 0.04 (RSEL - 4)); 0.5 C a TRIM step
*   VTEMP            sensor output, 0.1-1.5 V, rising with temperature
*   VCM              VREFADC/2 for the converter
*   VREF5 VREF18 IBOUT  ZTC voltages and a core-current copy, for the process monitor
.subckt afe VDDA VCCD VSSA VREFADC RSEL0 RSEL1 RSEL2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ VTEMP VCM VREF5 VREF18 IBOUT
* static pins to VDDA levels
XLR0 VDDA VCCD VSSA RSEL0 RS0 RS0B lvlshift
XLR1 VDDA VCCD VSSA RSEL1 RS1 RS1B lvlshift
XLR2 VDDA VCCD VSSA RSEL2 RS2 RS2B lvlshift
XLT0 VDDA VCCD VSSA TRIM0 T0 T0B lvlshift
XLT1 VDDA VCCD VSSA TRIM1 T1 T1B lvlshift
XLT2 VDDA VCCD VSSA TRIM2 T2 T2B lvlshift
XLT3 VDDA VCCD VSSA TRIM3 T3 T3B lvlshift
XLT4 VDDA VCCD VSSA TRIM4 T4 T4B lvlshift
XLT5 VDDA VCCD VSSA TRIM5 T5 T5B lvlshift
* core and its loop amplifier: op1 drives PG so that N2 = VREF5
XCORE VDDA VSSA PG N2 VREF5 VREF18 VSENSE IBOUT IB1 IB2 IB3 ITR RS0 RS1 RS2 RS0B RS1B RS2B ztc_core
XOP1 VDDA VSSA N2 VREF5 PG IB1 op1
* sense buffer: VSB = VSENSE
XOP2 VDDA VSSA VSENSE VSB VSB IB2 op2
* gain stage: VTEMP = (1 + G) VX - G VSB + I_TRIM Rf
XOP3 VDDA VSSA VX VSB INV VTEMP IB3 op3
XDIV VREFADC VSSA VX VCM vref_div
XTRIM VDDA VSSA ITR T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B INV VDDA trim_dac
.ends afe
