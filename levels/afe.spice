* ============================================================================
* afe: Siatherm's analog front end
* ============================================================================
* The double-ZTC core with op1, the sense buffer op2, the gain stage op3 with its trim, the
* reference divider and the level shifters of the static pins. A level, not a leaf cell: decks
* .include it. VTEMP = (1 + G) VX - G VSB + I_TRIM Rf.
.subckt afe VDDA VCCD VSSA VREFADC RSEL0 RSEL1 RSEL2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ VTEMP VCM VREF5 VREF18 IBOUT

* ---- static pins to VDDA levels ----------------------------------------------
XLR0  VDDA VCCD VSSA RSEL0 RS0 RS0B lvlshift
XLR1  VDDA VCCD VSSA RSEL1 RS1 RS1B lvlshift
XLR2  VDDA VCCD VSSA RSEL2 RS2 RS2B lvlshift
XLT0  VDDA VCCD VSSA TRIM0 T0  T0B  lvlshift
XLT1  VDDA VCCD VSSA TRIM1 T1  T1B  lvlshift
XLT2  VDDA VCCD VSSA TRIM2 T2  T2B  lvlshift
XLT3  VDDA VCCD VSSA TRIM3 T3  T3B  lvlshift
XLT4  VDDA VCCD VSSA TRIM4 T4  T4B  lvlshift
XLT5  VDDA VCCD VSSA TRIM5 T5  T5B  lvlshift

* ---- core and its loop amplifier ----------------------------------------------
* op1 drives PG so that N2 = VREF5
XCORE VDDA VSSA PG N2 VREF5 VREF18 VSENSE IBOUT IB1 IB2 IB3 ITR RS0 RS1 RS2 RS0B RS1B RS2B ztc_core
XOP1  VDDA VSSA N2 VREF5 PG IB1 op1

* ---- sense buffer, gain stage, trim, divider ----------------------------------
XOP2  VDDA VSSA VSENSE VSB VSB IB2 op2
XOP3  VDDA VSSA VX VSB INV VTEMP IB3 op3
XDIV  VREFADC VSSA VX VCM VH vref_div
XTRIM VDDA VSSA ITR VH T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B INV VDDA trim_dac

* ---- wire loads between blocks, 0.1 fF/um of estimated route -------------------
CWPG     PG      VSSA  10f ; 100 um, op1 to the core
CWN2     N2      VSSA  10f ; 100 um, core to op1
CWV5     VREF5   VSSA  40f ; 400 um, op1 and the pin
CWV18    VREF18  VSSA  30f ; 300 um, to the pin
CWIBO    IBOUT   VSSA  30f ; 300 um, to the pin
CWIB1    IB1     VSSA  10f ; 100 um, core to op1
CWIB2    IB2     VSSA  20f ; 200 um, core to op2
CWIB3    IB3     VSSA  30f ; 300 um, core to op3
CWITR    ITR     VSSA  30f ; 300 um, core to trim_dac
CWVS     VSENSE  VSSA  20f ; 200 um, core to op2
CWVSB    VSB     VSSA  20f ; 200 um, op2 to op3
CWVX     VX      VSSA  30f ; 300 um, divider to op3
CWVH     VH      VSSA  20f ; 200 um, divider to trim_dac
CWINV    INV     VSSA  20f ; 200 um, trim_dac to op3
CWVT     VTEMP   VSSA  50f ; 500 um, op3 to the limiter and the pin
CWVCM    VCM     VSSA  40f ; 400 um, divider to the array
CWRS0    RS0     VSSA  20f ; 200 um each, level shifters to the core
CWRS1    RS1     VSSA  20f
CWRS2    RS2     VSSA  20f
CWRS0B   RS0B    VSSA  20f
CWRS1B   RS1B    VSSA  20f
CWRS2B   RS2B    VSSA  20f
CWT0     T0      VSSA  20f ; 200 um each, level shifters to trim_dac
CWT1     T1      VSSA  20f
CWT2     T2      VSSA  20f
CWT3     T3      VSSA  20f
CWT4     T4      VSSA  20f
CWT5     T5      VSSA  20f
CWT0B    T0B     VSSA  20f
CWT1B    T1B     VSSA  20f
CWT2B    T2B     VSSA  20f
CWT3B    T3B     VSSA  20f
CWT4B    T4B     VSSA  20f
CWT5B    T5B     VSSA  20f
.ends afe
